#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_pump.py  types out sunlift_pump.sch, the two-stage pump
# ---------------------------------------------------------------------------
"""Writes xschem/sunlift_pump.sch. The two stages are the same cell on
different rails, so the schematic is typed out from one stage list."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import Sheet  # noqa: E402

# sizes (figures: pump_strength bench, tt/slow_cold/fast_hot, 2 MHz phases through 1 kOhm)
NMOS_W, NMOS_L, NMOS_NF = 480, 0.35, 24  # lvt L 0.35 (reverse short-channel effect): 4x the
                                         # current per um of L 0.15 at Vgs 0.6 V, ss 0 C; the NMOS
                                         # restore is the limit at 1.15 V; W 480 beat 320 and 640
PMOS_W, PMOS_L, PMOS_NF = 144, 0.35, 24  # L 0.35 is the lvt minimum; the PMOS transfer settles
                                         # within the half period at ss 0 C, 144 as good as 192
FLY_SIDE = 85.2                 # 14.6 pF (12.9 pF at MIM low): least for 10 uA at 1.15 V, ss 0 C;
                                # 12 pF gave 8.4 uA
KICK_SIDE = 4.0                 # 32 fF: about 0.1 V of FBB at ss; 2x the area changed nothing there
RET_W = 1                       # well return and tub selector: carry only well charge
# drawn junctions, estimated from the device rows until the pump core is laid out
PW_AREA, PW_PERIM = 1250, 148   # p-well of one stage's NMOS pair, about 48 x 26 um
DNW_AREA, DNW_PERIM = 1730, 172  # deep n-well tub of one stage, about 54 x 32 um
NW_AREA, NW_PERIM = 252, 74     # n-well of one PMOS switch and its return device, about 28 x 9 um
STAGES = (("1", "vin", "v1"), ("2", "v1", "vout"))


def isolation(sheet):
    """Power-down: stage 1's p-well and plates go to ground, so its NMOS block vin.

    With the output clamped to ground the lvt switches at Vgs = 0 would leak
    tens of uA from vin at ff 70 C; with the p-well and the plates at ground
    the stage-1 NMOS sit at Vgs = Vbs = -vin.
    """
    sheet.mos("MWP", "pfet_01v8_lvt", "pw1", "pd", "vin", "vin", 4, 1.0, 1,
              "holds the stage-1 p-well at vin while running; L 1 leaks 0.4 nA/um when off")
    sheet.mos("MWN", "nfet_01v8", "pw1", "pd", "vss", "vss", 1, 0.5, 1,
              "grounds the stage-1 p-well in power-down")
    sheet.mos("MGA", "nfet_01v8", "t1a", "pd", "vss", "vss", 1, 0.5, 1,
              "grounds plate t1a in power-down; standard Vt, so off while t1a swings to 2 vin")
    sheet.mos("MGB", "nfet_01v8", "t1b", "pd", "vss", "vss", 1, 0.5, 1, "mirror of MGA")


def stage(sheet, k, low, high):
    ta, tb = f"t{k}a", f"t{k}b"
    nwa, nwb, dnw = f"nw{k}a", f"nw{k}b", f"dnw{k}"
    well = "pw1" if k == "1" else low
    sheet.section(f"stage {k}: {low} -> {high}")

    # switches
    sheet.mos(f"MN{k}A", "nfet_01v8_lvt", ta, tb, low, well, NMOS_W, NMOS_L, NMOS_NF,
              "restores the plate to the stage input; L 0.35 for current at low Vgs, W 480 "
              "best at ss 0 C 1.15 V")
    sheet.mos(f"MN{k}B", "nfet_01v8_lvt", tb, ta, low, well, NMOS_W, NMOS_L, NMOS_NF,
              "mirror of A")
    sheet.mos(f"MP{k}A", "pfet_01v8_lvt", ta, tb, high, nwa, PMOS_W, PMOS_L, PMOS_NF,
              "transfers the lifted plate; L 0.35 is the lvt minimum; not the limit at ss")
    sheet.mos(f"MP{k}B", "pfet_01v8_lvt", tb, ta, high, nwb, PMOS_W, PMOS_L, PMOS_NF,
              "mirror of A")

    # flying capacitors
    sheet.mim(f"C{k}A", ta, "pa", FLY_SIDE, FLY_SIDE,
              "14.6 pF, bottom plate on the phase driver; least for 10 uA at 1.15 V, ss 0 C")
    sheet.mim(f"C{k}B", tb, "pb", FLY_SIDE, FLY_SIDE, "mirror of A")

    # forward body bias of the PMOS switches
    sheet.mim(f"CP{k}A", nwa, tb, KICK_SIDE, KICK_SIDE,
              "kicks the n-well down with the gate: about 0.1 V of forward bias at ss")
    sheet.mos(f"RP{k}A", "pfet_01v8_lvt", nwa, ta, high, nwa, RET_W, 0.35, 1,
              "returns the well to the source while the switch is off")
    sheet.mim(f"CP{k}B", nwb, ta, KICK_SIDE, KICK_SIDE, "mirror of A")
    sheet.mos(f"RP{k}B", "pfet_01v8_lvt", nwb, tb, high, nwb, RET_W, 0.35, 1, "mirror of A")

    # deep n-well tub on the higher of the stage rails
    sheet.mos(f"SP{k}A", "pfet_01v8_lvt", dnw, high, low, dnw, RET_W, 1.0, 1,
              "max selector: the tub follows the higher rail")
    sheet.mos(f"SP{k}B", "pfet_01v8_lvt", dnw, low, high, dnw, RET_W, 1.0, 1, "mirror of A")

    # junctions, drawn areas. DW1 and DW2 have their anode off ground; the Makefile
    # netlists them with the kit card less its 1e-12 Ohm series resistance.
    if k == "1":
        isolation(sheet)
    sheet.diode(f"DW{k}", "model__parasitic__diode_pw2dn", well, dnw, PW_AREA, PW_PERIM,
                "p-well of both NMOS (tied to the stage input) to the tub; area estimated")
    sheet.diode(f"DD{k}", "model__parasitic__diode_ps2dn", "vss", dnw, DNW_AREA, DNW_PERIM,
                "tub to substrate; area estimated")
    sheet.diode(f"DN{k}A", "model__parasitic__diode_pd2nw", "vss", nwa, NW_AREA, NW_PERIM,
                "PMOS n-well to substrate; area estimated")
    sheet.diode(f"DN{k}B", "model__parasitic__diode_pd2nw", "vss", nwb, NW_AREA, NW_PERIM,
                "mirror of A")


def main(path):
    sheet = Sheet("sunlift_pump: two-stage cross-coupled charge pump, forward body bias")
    sheet.text("Typed out by gen_pump.py; edit the script, not this file.", 0, -350, 0.3)
    sheet.ports([("vin", "io"), ("vout", "io"), ("vss", "io"),
                 ("pa", "in"), ("pb", "in"), ("pd", "in")])
    sheet.text("NMOS p-wells sit at their stage input (stage 1's through MWP, so that "
               "power-down can ground it): a floating p-well on the kit's pw2dn junction "
               "makes the simulation singular. The PMOS wells return through their own "
               "return devices.", 0, -150, 0.2)
    for k, low, high in STAGES:
        stage(sheet, k, low, high)
    sheet.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else
         os.path.join(os.path.dirname(os.path.abspath(__file__)), "sunlift_pump.sch"))
