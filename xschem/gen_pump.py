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

# sizes
NMOS_W, NMOS_NF = 160, 16       # lvt at Vgs = vin: about 2 uA/um at tt 0.6 V
PMOS_W, PMOS_NF = 96, 16        # lvt L 0.35: about 5 uA/um at Vgs = -0.6 V
FLY_SIDE = 77.5                 # 6000 um2 of MIM, 12 pF
KICK_SIDE = 4.0                 # 16 um2 of MIM, 32 fF against about 90 fF of well
STAGES = (("1", "vin", "v1"), ("2", "v1", "vout"))


def stage(sheet, k, low, high):
    ta, tb = f"t{k}a", f"t{k}b"
    nwa, nwb, dnw = f"nw{k}a", f"nw{k}b", f"dnw{k}"
    sheet.section(f"stage {k}: {low} -> {high}")

    # switches
    sheet.mos(f"MN{k}A", "nfet_01v8_lvt", ta, tb, low, low, NMOS_W, 0.15, NMOS_NF,
              "restores the plate to the stage input; W for R*C_fly < T/8")
    sheet.mos(f"MN{k}B", "nfet_01v8_lvt", tb, ta, low, low, NMOS_W, 0.15, NMOS_NF,
              "mirror of A")
    sheet.mos(f"MP{k}A", "pfet_01v8_lvt", ta, tb, high, nwa, PMOS_W, 0.35, PMOS_NF,
              "transfers the lifted plate; L 0.35 is the lvt minimum")
    sheet.mos(f"MP{k}B", "pfet_01v8_lvt", tb, ta, high, nwb, PMOS_W, 0.35, PMOS_NF,
              "mirror of A")

    # flying capacitors
    sheet.mim(f"C{k}A", ta, "pa", FLY_SIDE, FLY_SIDE,
              "12 pF, bottom plate on the phase driver")
    sheet.mim(f"C{k}B", tb, "pb", FLY_SIDE, FLY_SIDE, "mirror of A")

    # forward body bias of the PMOS switches
    sheet.mim(f"CP{k}A", nwa, tb, KICK_SIDE, KICK_SIDE,
              "kicks the n-well down with the gate: about 0.25 vin of forward bias")
    sheet.mos(f"RP{k}A", "pfet_01v8_lvt", nwa, ta, high, nwa, 1, 0.35, 1,
              "returns the well to the source while the switch is off")
    sheet.mim(f"CP{k}B", nwb, ta, KICK_SIDE, KICK_SIDE, "mirror of A")
    sheet.mos(f"RP{k}B", "pfet_01v8_lvt", nwb, tb, high, nwb, 1, 0.35, 1, "mirror of A")

    # deep n-well tub on the higher of the stage rails
    sheet.mos(f"SP{k}A", "pfet_01v8_lvt", dnw, high, low, dnw, 1, 0.35, 1,
              "max selector: the tub follows the higher rail")
    sheet.mos(f"SP{k}B", "pfet_01v8_lvt", dnw, low, high, dnw, 1, 0.35, 1, "mirror of A")

    # junctions, drawn areas
    sheet.diode(f"DW{k}", "model__parasitic__diode_pw2dn", low, dnw, 300, 80,
                "p-well of both NMOS (tied to the stage input) to the tub")
    sheet.diode(f"DD{k}", "model__parasitic__diode_ps2dn", "vss", dnw, 420, 90,
                "tub to substrate")
    sheet.diode(f"DN{k}A", "model__parasitic__diode_pd2nw", "vss", nwa, 130, 48,
                "PMOS n-well to substrate")
    sheet.diode(f"DN{k}B", "model__parasitic__diode_pd2nw", "vss", nwb, 130, 48,
                "mirror of A")


def main(path):
    sheet = Sheet("sunlift_pump: two-stage cross-coupled charge pump, forward body bias")
    sheet.text("Typed out by gen_pump.py; edit the script, not this file.", 0, -350, 0.3)
    sheet.ports([("vin", "io"), ("vout", "io"), ("vss", "io"),
                 ("pa", "in"), ("pb", "in"), ("pd", "in")])
    sheet.text("NMOS p-wells sit at their stage input: a floating p-well on the kit's "
               "pw2dn junction makes the simulation singular. pd is unused: the parked "
               "phases return every well.", 0, -150, 0.2)
    for k, low, high in STAGES:
        stage(sheet, k, low, high)
    sheet.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else
         os.path.join(os.path.dirname(os.path.abspath(__file__)), "sunlift_pump.sch"))
