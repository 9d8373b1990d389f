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

Power-good pg (vin level, continuous, needs no cmp): an hvt PMOS stack
(|Vt| about 1 V) from vout is compared as a current against a mirror of a
reference stack of two std-Vt NMOS diodes on vout. The stack's current
runs with vout/2 at each device, and its process and temperature shifts
follow the hvt's closely enough that the trip stays within about 10 mV
over the three corners (1.04-1.05 V rising); vin does not enter. Two taps
share the reference: tap z gives pg, with a hysteresis leg (about a
twenty-fourth of its sink, on while pg is low: 27-36 mV at 0.1 mV/us,
40-66 mV on comp_pg's 0.5 mV/us ramps, lag included); tap zf, the same
with 0.84 of the sink and no leg, gives the static hi floor below pg's
falling threshold, so it lies below pg's rising one in every die (same
devices, one reference). Above pg the zf sink is switched off: zf then draws nothing.
Both taps are read by Schmitt triggers (nA nodes). pg reaches the vin
domain through a cross-coupled shifter with no static path, held low by a
PMOS gated by vout itself while vout is below vin - |Vt|, and a vin-domain
lv = not(vout) grounds both taps there, so pg is low from vout = 0 up.

Supply floor of hi: gh is pulled up by an hvt PMOS (|Vt| about 1 V at L 1)
into a diode, which MDH mirrors at 2x against the vin-domain keeper; that
path is fast on any vout ramp. A second, std-Vt path opens once the static
tap zf says vout is above the floor, so hi's floor is the lower of the two
and lies below pg's rising threshold in every die. Below both the
comparator says lo or nothing, which clkgen reads as "run" (and below pg
clkgen opens no decision). Once xh falls, MGX opens the diode: gh snaps to
vout and no current flows for the rest of the decision.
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
OUT_P = (0.42, 0.15)      # gh's second pull-up, the device on nh
HI_P = (0.42, 1)          # gh's second pull-up, std-Vt L 1 (L 0.15 took 97 fC a hi at ff 70 C), enabled by zf
MIRROR = (0.42, 1)        # gh diode
LO_P = (0.42, 0.15)       # gl pull-up, std-Vt
SENSE_P = (0.42, 0.5)      # latch set inverters, the StrongARM's only load: weak pull-up,
SENSE_N = (0.84, 0.15)     # strong pull-down: threshold about 0.4 vout
NAND_P = (0.42, 0.15)      # latch NAND gates
NAND_N = (0.84, 0.15)
OUT_N = (0.42, 0.15)      # gh, gl reset pull-downs
PULL = (0.84, 1)          # hi pull-down, 2x the gh diode
PULL_LO = (0.84, 0.15)    # lo pull-down: lo works from low vout
FOOT = (1, 0.5)           # down-shifter footers on cmp, lvt L 0.5: most current per W at 0.6 V
PRECH = (1, 0.5)          # down-shifter precharge on cmp
KEEP = (0.42, 2)          # down-shifter keepers, the hi floor's reference: L 2 centres it
DRV_P = (1, 1)            # hi/lo driver PMOS: L 1 for leakage at ff 70 C
DRV_N = (1, 0.5)          # hi/lo driver NMOS, lvt L 0.5: reset edge at ss 0 C, 0.6 V
DRV_R = (1, 0.5)          # hi/lo reset NMOS on cmpb
VREF_CAP = 32             # MIM side, um: about 2 pF on vref
# power-good detector (vout domain, nA)
REF_N = (1, 10)           # reference stack: 2 + 2 std NMOS in series, W/L 1/20 a diode: 1.5 nA at 1.04 V (tt)
SINK_N = (1, 10)          # tap z's sink, 2 in series: a 1:1 copy of the reference's bottom diode
SINKF_N = (0.84, 10)      # tap zf's sink: 0.84 of z's, so zf trips 20-40 mV below pg's falling threshold
LEG_N = (0.42, 10)        # hysteresis leg, 20 in series: about a twenty-fourth of a sink
HVT_P = (1.1, 20)         # detector, 3 hvt in series per tap: W/L 1.1/60 sets the trip near 1.04 V
CASC_P = (0.42, 0.5)      # lvt cascode, gate on the reference's middle node
SCHMITT = (0.42, 0.5)     # Schmitt triggers on the nA taps
SW_N = (0.42, 0.5)        # leg and zf-sink switches
SHIFT_N = (0.84, 0.15)    # pg shifter pull-downs, gate at vout level
SHIFT_P = (0.42, 1)       # pg shifter loads and pg driver, lvt L 1: 90 nA at ss 0 C 0.6 V, 1 nA off at ff 70 C
PG_N = (0.42, 0.5)        # pg driver NMOS, lvt: std-Vt takes 0.5 us at ss 0 C 0.6 V
LV = (0.42, 1)            # lv = not(vout) in the vin domain, and the vout-gated pg hold-off


def main(path):
    s = Sheet("sunlift_comp: StrongARM regulation comparator with vin/vout level shifters")
    s.text("Typed out by gen_comp.py; edit the script, not this file.", 0, -350, 0.3)
    s.ports([("vin", "io"), ("vout", "io"), ("vss", "io"), ("fb", "in"), ("vref", "in"),
             ("cmp", "in"), ("cmpb", "in"), ("hi", "out"), ("lo", "out"), ("pg", "out")])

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

    s.section("result gates (vout): gh needs a supply floor (hvt, or the static zf), gl does not")
    s.mos("MO1", "pfet_01v8_hvt", "gh", "nh", "vout", "vout", *FLOOR_P, 1,
          "hvt at L 1: |Vt| 0.91 (ff 70 C) to 1.08 V (ss 0 C); gh stays low below it")
    s.mos("MO5", "pfet_01v8", "ghm", "zfb", "vout", "vout", *HI_P, 1,
          "second path, on once zf says vout is above the floor: hi's floor is the lower of the two; L 1 limits its current")
    s.mos("MO7", "pfet_01v8", "gh", "nh", "ghm", "vout", *OUT_P, 1, "switches with nh: short, small gate")
    s.mos("MO2", "nfet_01v8", "gh", "nh", "vss", "vss", *OUT_N, 1, "reset pull-down")
    s.mos("MG", "nfet_01v8", "gh", "gh", "gk", "vss", *MIRROR, 1,
          "diode: gh carries the pull-ups' current to the hi pull-down, a mirror of ratio MDH/MG")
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
              f"keeper, off once {out} has risen: no static path" + ("; the hvt floor's reference" if side == "H" else ""))
        if side == "H":
            s.mos("MDH", "nfet_01v8", x, g, sx, "vss", *PULL, 1,
                  "mirror of MG: sinks 2x its current; through MO1 alone xh falls only if that beats the keeper")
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

    s.section("power-good reference (vout): two std NMOS diodes, each 2 in series")
    chain(s, "MZB1", "nfet_01v8", "vout", "vout", "b1", "vss", REF_N, 2,
          "top diode: with the bottom one each takes about vout/2")
    chain(s, "MZB2", "nfet_01v8", "b1", "b1", "vss", "vss", REF_N, 2,
          "bottom diode: b1 gates every sink; its current tracks the hvt over corners")

    s.section("power-good tap z (pg): hvt stack against a copy of the reference, hysteresis leg")
    pchain(s, "MZHP", "pfet_01v8_hvt", "vout", "yp", HVT_P, 3,
           "hvt |Vt| about 1 V: subthreshold below the trip, decade per 100-200 mV")
    s.mos("MZCP", "pfet_01v8_lvt", "z", "b1", "yp", "vout", *CASC_P, 1,
          "cascode, gate at b1: holds the hvt's drain away from z while it is in saturation")
    chain(s, "MZSP", "nfet_01v8", "z", "b1", "vss", "vss", SINK_N, 2, "sink, a 1:1 copy of the bottom diode")
    s.mos("MZW", "nfet_01v8", "z", "okb", "zy", "vss", *SW_N, 1,
          "leg switch at the top: off while pg is high; the leg's channel stays off z")
    chain(s, "MZY", "nfet_01v8", "zy", "b1", "vss", "vss", LEG_N, 20,
          "hysteresis leg: about 1/24 of the sink, with the Schmitt and the lag 40-60 mV of vout")
    schmitt(s, "MZT", "z", "okb", "tn", "tp")
    s.mos("MZI1", "pfet_01v8", "ok", "okb", "vout", "vout", *SCHMITT, 1, "ok = vout above V_pg")
    s.mos("MZI2", "nfet_01v8", "ok", "okb", "vss", "vss", *SCHMITT, 1, "ok inverter")

    s.section("hi floor tap zf: the same without the leg, its sink off while pg is high")
    pchain(s, "MZHF", "pfet_01v8_hvt", "vout", "yf", HVT_P, 3, "same as MZHP: one reference, one floor a die")
    s.mos("MZCF", "pfet_01v8_lvt", "zf", "b1", "yf", "vout", *CASC_P, 1, "cascode as MZCP")
    s.mos("MZWF", "nfet_01v8", "zf", "okb", "sfx", "vss", *SW_N, 1,
          "off while pg is high: zf stays high and draws nothing")
    chain(s, "MZSF", "nfet_01v8", "sfx", "b1", "vss", "vss", SINKF_N, 2, "0.84 of MZSP: the floor below pg")
    schmitt(s, "MZU", "zf", "zfb", "un", "up")

    s.section("low-vout hold-off (vin): lv = not(vout) grounds both taps below about vin/2")
    s.mos("MZL1", "pfet_01v8_lvt", "lv", "vout", "vin", "vin", *LV, 1,
          "on while vout < vin - |Vt|; reverse-biased once vout is above vin")
    s.mos("MZL2", "nfet_01v8", "lv", "vout", "vss", "vss", *LV, 1, "pulls lv low once vout is up")
    s.mos("MZC1", "nfet_01v8", "z", "lv", "vss", "vss", *SW_N, 1, "z held at 0 with fA currents on it")
    s.mos("MZC2", "nfet_01v8", "zf", "lv", "vss", "vss", *SW_N, 1, "zf held at 0 likewise")

    s.section("pg down-shifter (vin): cross-coupled, no static path, low from vout = 0 up")
    s.mos("MZN1", "nfet_01v8", "pgb", "ok", "vss", "vss", *SHIFT_N, 1, "ok at vout level beats MZP1")
    s.mos("MZN2", "nfet_01v8", "pgi", "okb", "vss", "vss", *SHIFT_N, 1, "okb at vout level beats MZP2")
    s.mos("MZP1", "pfet_01v8_lvt", "pgb", "pgi", "vin", "vin", *SHIFT_P, 1,
          "cross-coupled load, lvt: std-Vt at ss 0 C 0.6 V took 30 us to lift pgi")
    s.mos("MZP2", "pfet_01v8_lvt", "pgi", "pgb", "vin", "vin", *SHIFT_P, 1, "cross-coupled load")
    s.mos("MZPV", "pfet_01v8_lvt", "pgb", "vout", "vin", "vin", *LV, 1,
          "holds pgb at vin (pg low) while vout is below vin - |Vt|, where ok and okb are both low")
    s.mos("MZO1", "pfet_01v8_lvt", "pg", "pgb", "vin", "vin", *SHIFT_P, 1, "pg driver, lvt L 1")
    s.mos("MZO2", "nfet_01v8_lvt", "pg", "pgb", "vss", "vss", *PG_N, 1, "pg driver")

    s.section("reference reservoir and wells")
    s.mim("C1", "vref", "vss", VREF_CAP, VREF_CAP,
          "about 2 pF: holds the kickback on vref under 1 mV through 100 kOhm")
    s.diode("D1", "model__parasitic__diode_ps2dn", "vss", "vout", 400, 90,
            "n-well of the vout-domain PMOS with the six 1.1/20 hvt, about 35 x 11 um (ps2dn stands in: no ps2nw model)")
    s.diode("D2", "model__parasitic__diode_ps2dn", "vss", "vin", 60, 34,
            "n-well of the vin-domain PMOS, about 12 x 5 um")
    s.write(path)


def chain(s, name, model, d, g, src, b, size, n, note):
    """n equal devices in series, gates common: one long device, with its matching."""
    nodes = [d] + [f"{name.lower()}_{i}" for i in range(1, n)] + [src]
    for i in range(n):
        s.mos(f"{name}{i + 1}", model, nodes[i], g, nodes[i + 1], b, *size, 1, note if i == 0 else "")


def pchain(s, name, model, top, bottom, size, n, note):
    """n PMOS in series from top (source) to bottom (drain), gates on vss, body on vout."""
    nodes = [top] + [f"{name.lower()}_{i}" for i in range(1, n)] + [bottom]
    for i in range(n):
        s.mos(f"{name}{i + 1}", model, nodes[i + 1], "vss", nodes[i], "vout", *size, 1, note if i == 0 else "")


def schmitt(s, name, a, y, n, p):
    """Schmitt inverter a -> y on vout: the taps move at nA and must not chatter."""
    s.mos(f"{name}1", "nfet_01v8", y, a, n, "vss", *SCHMITT, 1, "Schmitt inverter on a nA tap")
    s.mos(f"{name}2", "nfet_01v8", n, a, "vss", "vss", *SCHMITT, 1, "")
    s.mos(f"{name}3", "nfet_01v8", "vout", y, n, "vss", *SCHMITT, 1, "feedback: raises the rising threshold")
    s.mos(f"{name}4", "pfet_01v8", y, a, p, "vout", *SCHMITT, 1, "")
    s.mos(f"{name}5", "pfet_01v8", p, a, "vout", "vout", *SCHMITT, 1, "")
    s.mos(f"{name}6", "pfet_01v8", "vss", y, p, "vout", *SCHMITT, 1, "feedback: lowers the falling threshold")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else
         os.path.join(os.path.dirname(os.path.abspath(__file__)), "sunlift_comp.sch"))
