#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_comp.py  types out sunlift_comp.sch, the regulation comparator
# ---------------------------------------------------------------------------
"""Writes xschem/sunlift_comp.sch.

vin-level cmp/cmpb are shifted up to vout by a cross-coupled pair with
starved loads, a StrongARM from vout compares fb with vref, an SR latch of
two cross-coupled NAND gates takes its result, and two dynamic
down-shifters in the vin domain give hi and lo, both low while cmp is low.

SR latch: its set inputs are the StrongARM outputs through inverters with a
low threshold, so the precharge (of, or high) clears it every reset and it
is set only once one output has fallen well below the common-mode dip of
the integration, i.e. after regeneration. The first side set holds the
other clear: exactly one of nh, nl falls a decision, and no result outlives
the decision it answers. The latch holds nothing across decisions.

Supply floor of hi: gh is pulled up only by an hvt PMOS (|Vt| about 1 V at
L 1) into a diode, which MDH mirrors at 2x against the vin-domain keeper.
The hvt current rises by a decade per 80-100 mV of vout, so the keeper's
spread over corners and vin moves the floor little; at ss 0 C the latch
itself starts working near 1.0 V. Below the floor the comparator says lo
or nothing, which clkgen reads as "run". Once xh falls, MGX opens the
diode: gh snaps to vout and no current flows for the rest of the decision.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import Sheet  # noqa: E402

# ---- sizes (W, L in um) -----------------------------------------------------
UP_N = (1, 0.5)           # up-shifter pull-downs, lvt L 0.5: 0.9 uA/um at ss 0 C, 0.6 V (L 0.15: 0.15)
UP_P = (0.42, 0.5)        # up-shifter cross-coupled loads
UP_S = (0.42, 0.15)       # up-shifter series PMOS, gate on the input: starves the load
BUF_P = (1, 0.15)         # clk buffer
BUF_N = (0.5, 0.15)
PRE = (0.42, 0.3)         # StrongARM precharge devices, L 0.3: pfet sigma(Vt) 46 mV, not 106
LAT_P = (1, 0.3)          # StrongARM latch
LAT_N = (1, 0.3)
INP = (4, 1)              # input pair, W*L = 4 um^2: sigma(dVt) 2.6 mV
TAIL = (1, 0.15)
FLOOR_P = (1, 1)          # gh pull-up, hvt L 1: the hi supply floor (W 3 cost 15 fC a hi)
LO_P = (0.42, 0.15)       # gl pull-up, std-Vt
SENSE_P = (0.42, 0.5)      # latch set inverters, the StrongARM's only load: weak pull-up,
SENSE_N = (0.84, 0.15)     # strong pull-down: threshold about 0.4 vout
NAND_P = (0.42, 0.15)      # latch NAND gates
NAND_N = (0.84, 0.15)
OUT_N = (0.42, 0.15)      # gh, gl reset pull-downs
MIRROR = (0.42, 1)        # gh diode
PULL = (0.84, 1)          # hi pull-down, 2x the gh diode
PULL_LO = (0.84, 0.15)    # lo pull-down: lo works from low vout
FOOT = (1, 0.5)           # down-shifter footers on cmp, lvt L 0.5: most current per W at 0.6 V
PRECH = (1, 0.5)          # down-shifter precharge on cmp
KEEP = (0.42, 2)          # down-shifter keepers, the hi floor's reference: L 2 centres it
DRV_P = (1, 1)            # hi/lo driver PMOS: L 1 for leakage at ff 70 C
DRV_N = (1, 0.5)          # hi/lo driver NMOS, lvt L 0.5: reset edge at ss 0 C, 0.6 V
DRV_R = (1, 0.5)          # hi/lo reset NMOS on cmpb
VREF_CAP = 32             # MIM side, um: about 2 pF on vref


def main(path):
    s = Sheet("sunlift_comp: StrongARM regulation comparator with vin/vout level shifters")
    s.text("Typed out by gen_comp.py; edit the script, not this file.", 0, -350, 0.3)
    s.ports([("vin", "io"), ("vout", "io"), ("vss", "io"), ("fb", "in"), ("vref", "in"),
             ("cmp", "in"), ("cmpb", "in"), ("hi", "out"), ("lo", "out")])

    s.section("cmp up-shifter and clock buffer (vout): cross-coupled, no static path")
    s.mos("MU1", "nfet_01v8_lvt", "a", "cmp", "vss", "vss", *UP_N, 1,
          "lvt L 0.5 pull-down at Vgs = vin; the starved load cannot fight it")
    s.mos("MU2", "nfet_01v8_lvt", "b", "cmpb", "vss", "vss", *UP_N, 1, "mirror of MU1")
    s.mos("MU3", "pfet_01v8", "a", "b", "na", "vout", *UP_P, 1, "cross-coupled load")
    s.mos("MU4", "pfet_01v8", "b", "a", "nb", "vout", *UP_P, 1, "mirror of MU3")
    s.mos("MU5", "pfet_01v8", "na", "cmp", "vout", "vout", *UP_S, 1,
          "gate on cmp: |Vgs| drops to vout - vin as cmp rises, so MU1 needs no ratio")
    s.mos("MU6", "pfet_01v8", "nb", "cmpb", "vout", "vout", *UP_S, 1, "mirror of MU5")
    s.mos("MB1", "pfet_01v8", "clk", "a", "vout", "vout", *BUF_P, 1,
          "clk = cmp at vout level; drives the tail and four precharges")
    s.mos("MB2", "nfet_01v8", "clk", "a", "vss", "vss", *BUF_N, 1, "reset edge, not timed")

    s.section("StrongARM (vout): of falls first when fb is above vref")
    s.mos("MR1", "pfet_01v8", "of", "clk", "vout", "vout", *PRE, 1, "precharge; its Vt mismatch reaches the input at under 0.5 %")
    s.mos("MR2", "pfet_01v8", "or", "clk", "vout", "vout", *PRE, 1, "precharge; its Vt mismatch reaches the input at under 0.5 %")
    s.mos("MR3", "pfet_01v8", "df", "clk", "vout", "vout", *PRE, 1,
          "precharges df: clears the memory of the last decision")
    s.mos("MR4", "pfet_01v8", "dr", "clk", "vout", "vout", *PRE, 1, "mirror of MR3")
    s.mos("MP1", "pfet_01v8", "of", "or", "vout", "vout", *LAT_P, 1, "latch, L 0.3 for matching")
    s.mos("MP2", "pfet_01v8", "or", "of", "vout", "vout", *LAT_P, 1, "mirror of MP1")
    s.mos("MN1", "nfet_01v8", "of", "or", "df", "vss", *LAT_N, 1, "latch, L 0.3 for matching")
    s.mos("MN2", "nfet_01v8", "or", "of", "dr", "vss", *LAT_N, 1, "mirror of MN1")
    s.mos("MI1", "nfet_01v8", "df", "fb", "tail", "vss", *INP, 1,
          "input, W*L 4 um^2: sigma(dVt) 2.6 mV (Avt 3.4 mV*um, std-Vt; lvt is 5.5)")
    s.mos("MI2", "nfet_01v8", "dr", "vref", "tail", "vss", *INP, 1, "mirror of MI1")
    s.mos("MT", "nfet_01v8", "tail", "clk", "vss", "vss", *TAIL, 1, "tail, on hard at Vgs = vout")

    s.section("SR latch (vout): cleared by the precharge, set only after regeneration")
    for o in ("of", "or"):
        s.mos(f"MS{o[1].upper()}1", "pfet_01v8", f"{o}b", o, "vout", "vout", *SENSE_P, 1,
              "weak pull-up: threshold 0.47-0.48 V at vout 1.2 V (tt, ss 0 C)" if o == "of" else "same as on of")
        s.mos(f"MS{o[1].upper()}2", "nfet_01v8", f"{o}b", o, "vss", "vss", *SENSE_N, 1,
              "the output that stays high dips to 0.92 V at most before they part (vout 1.2 V)"
              if o == "of" else "same as on of")
    for q, set_, other in (("nh", "ofb", "nl"), ("nl", "orb", "nh")):
        side = q[1].upper()
        s.mos(f"ML{side}1", "pfet_01v8", q, set_, "vout", "vout", *NAND_P, 1, "NAND: clear while the set input is low")
        s.mos(f"ML{side}2", "pfet_01v8", q, other, "vout", "vout", *NAND_P, 1, "cross-coupled: the first side set holds the other off")
        s.mos(f"ML{side}3", "nfet_01v8", q, set_, f"m{q}", "vss", *NAND_N, 1, "series pull-down")
        s.mos(f"ML{side}4", "nfet_01v8", f"m{q}", other, "vss", "vss", *NAND_N, 1,
              "low only with the other side still clear: exactly one result a decision")

    s.section("result gates (vout): gh needs the hvt floor, gl does not")
    s.mos("MO1", "pfet_01v8_hvt", "gh", "nh", "vout", "vout", *FLOOR_P, 1,
          "hvt at L 1: |Vt| 0.91 (ff 70 C) to 1.08 V (ss 0 C); gh stays low below it")
    s.mos("MO2", "nfet_01v8", "gh", "nh", "vss", "vss", *OUT_N, 1, "reset pull-down")
    s.mos("MG", "nfet_01v8", "gh", "gh", "gk", "vss", *MIRROR, 1,
          "diode: gh carries MO1's current to the hi pull-down, a mirror of ratio MDH/MG")
    s.mos("MGX", "nfet_01v8_lvt", "gk", "xh", "vss", "vss", *FOOT, 1,
          "opens once xh has fallen: no current after a hi, gh snaps to vout (same as the footer)")
    s.mos("MO3", "pfet_01v8", "gl", "nl", "vout", "vout", *LO_P, 1,
          "std-Vt, short: lo works from about 0.8 V")
    s.mos("MO4", "nfet_01v8", "gl", "nl", "vss", "vss", *OUT_N, 1, "reset pull-down")

    for side, g, x, sx, out in (("H", "gh", "xh", "sh", "hi"), ("L", "gl", "xl", "sl", "lo")):
        s.section(f"{out} down-shifter (vin): precharged to vin while cmp is low")
        s.mos(f"MQ{side}", "pfet_01v8_lvt", x, "cmp", "vin", "vin", *PRECH, 1,
              f"precharge: {x} back at vin within about 10 ns at ss 0 C, 0.6 V")
        s.mos(f"MK{side}", "pfet_01v8_lvt", x, out, "vin", "vin", *KEEP, 1,
              f"keeper, off once {out} has risen: no static path" + ("; the floor's reference" if side == "H" else ""))
        if side == "H":
            s.mos("MDH", "nfet_01v8", x, g, sx, "vss", *PULL, 1,
                  "mirror of MG: sinks 2x MO1's current; xh falls only if that beats the keeper")
        else:
            s.mos("MDL", "nfet_01v8", x, g, sx, "vss", *PULL_LO, 1,
                  "pull-down, gate at vout level, short: lo from low vout")
        s.mos(f"MF{side}", "nfet_01v8_lvt", sx, "cmp", "vss", "vss", *FOOT, 1,
              "footer: no fight with the precharge in reset")
        s.mos(f"M{side}1", "pfet_01v8_lvt", out, x, "vin", "vin", *DRV_P, 1,
              "driver, L 1: 2 nA/um off at ff 70 C (136 at L 0.35)")
        s.mos(f"M{side}2", "nfet_01v8_lvt", out, x, "vss", "vss", *DRV_N, 1, "driver")
        s.mos(f"M{side}R", "nfet_01v8_lvt", out, "cmpb", "vss", "vss", *DRV_R, 1,
              f"pulls {out} low as soon as cmpb rises: reset does not wait for {x}")

    s.section("reference reservoir and wells")
    s.mim("C1", "vref", "vss", VREF_CAP, VREF_CAP,
          "about 2 pF: holds the kickback on vref under 1 mV through 100 kOhm")
    s.diode("D1", "model__parasitic__diode_ps2dn", "vss", "vout", 90, 42,
            "n-well of the vout-domain PMOS, about 15 x 6 um (ps2dn stands in: no ps2nw model)")
    s.diode("D2", "model__parasitic__diode_ps2dn", "vss", "vin", 40, 28,
            "n-well of the vin-domain PMOS, about 10 x 4 um")
    s.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else
         os.path.join(os.path.dirname(os.path.abspath(__file__)), "sunlift_comp.sch"))
