#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_pump.py  types out sunlift_pump.sch, the two-stage pump
# ---------------------------------------------------------------------------
"""Writes xschem/sunlift_pump.sch. The two stages are the same cell on
different rails and each stage is two mirror-image halves (A on phase pa,
B on phase pb), so the schematic is typed out from one half list."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import Sheet  # noqa: E402

# sizes (figures: pump_strength, pump_hold, pump_powerdown at tt, slow_cold, fast_hot)
# lvt L 0.35 (reverse short-channel effect): 4x the current per um of L 0.15
# at Vgs 0.6 V, ss 0 C. The NMOS gates sit on gate plates (a full vin of drive);
# W 240 lost more charge at fast_hot (gate-plate load, shoot-through at edges).
NMOS_W, NMOS_NF, NMOS_L = 120, 6, 0.35
PMOS_W, PMOS_NF = 144, 24
PMOS_L = {"1": 1.0,    # held off at Vgs 0 (gate clamped to v1): L 1 leaks 2.3 nA/um
          "2": 0.35}   # at ff 70 C, L 0.35 133 nA/um; stage 2's is held vin above v1
GATE2_SIDE = 36.0       # 2.6 pF: stage-2 gate plate, drives the NMOS and PMOS gates
NGATE_SIDE = 30.0       # 1.8 pF: stage-1 NMOS gate plate (36: 2 mV more step at fast_hot)
FLY_SIDE = 85.2         # 14.6 pF (12.9 pF at MIM low)
GATE_SIDE = {"1": 28.0,  # 1.6 pF: drives one PMOS gate (about 0.5 pF) to 0.75 vin
             "2": GATE2_SIDE}
NKICK_SIDE = 6.0        # 72 fF: p-well kick from the gate plate; 12 (288 fF) kicked a
                        # stage-2 p-well 0.27 V over its plate in the wake at fast_hot
PKICK_SIDE = 6.0        # 72 fF: n-well kick, stage 2 only
GATE_RESTORE_W = 2      # restores a gate plate; carries only gate-plate charge
GATE_CLAMP_W = 2        # clamps a gate plate; carries only gate-plate charge
RETURN_W = 1            # well returns: carry only well charge
BOUND_W = 2             # n-well bound: W 4 held 150 nA more at ff 70 C in a hold
SELECTOR = {"1": (1, 1.0),   # stage-1 tub: L 1, its off device sits at vin in power-down
            "2": (40, 0.5)}  # stage-2 tub: follows v1 at the first lifts after power-down
                             # (W 4: v1 0.65 V over the tub in the wake at slow_cold)
GROUND_W, GROUND_NF = 32, 8  # lvt: sinks 12.5 uA at ss 0 C within 0.1 V of ground (W 20: 0.14 V)
                             # while the phases ramp low at power-down exit
# drawn junctions, estimated from the device rows until the pump core is laid out
PW_AREA, PW_PERIM = 700, 110    # p-well of one NMOS switch, its gate restore and return
DNW_AREA, DNW_PERIM = 1900, 180  # deep n-well tub of one stage, about 56 x 34 um
NW_AREA, NW_PERIM = 252, 74     # n-well of one PMOS switch and its return, about 28 x 9 um
BOUND_WELL = {"g": (160, 52),  # p-well of a plate ground, 16 x 10 um
              "j": (36, 24)}   # p-well of a gate-plate ground, 6 x 6 um
STAGES = (("1", "vin", "v1"), ("2", "v1", "vout"))


def bound_well(sheet, k, side, letter, node, tub, note):
    """A p-well in the stage tub held at the lower of node and ground."""
    well = f"p{letter}{k}{side}"
    upper = side.upper()
    ups = {"g": ("RG", "RH", "DG"), "j": ("RJ", "RK", "DJ")}[letter]
    sheet.mos(f"{ups[0]}{k}{upper}", "nfet_01v8_lvt", well, node, "vss", well,
              RETURN_W, 0.35, 1, note("ties the well to ground while the plate is up"))
    sheet.mos(f"{ups[1]}{k}{upper}", "nfet_01v8_lvt", well, "vss", node, well,
              RETURN_W, 0.35, 1, note("ties the well to the plate below ground"))
    area, perim = BOUND_WELL[letter]
    sheet.diode(f"{ups[2]}{k}{upper}", "model__parasitic__diode_pw2dn", well, tub,
                area, perim, note("bound well to the stage tub"))
    return well


def half(sheet, k, side, low, high):
    """One half of stage k: side 'a' on phase pa, its twin 'b' on pb."""
    other = "b" if side == "a" else "a"
    phase = "p" + side
    upper = side.upper()
    plate, twin = f"t{k}{side}", f"t{k}{other}"          # flying top plates
    gate, gate_twin = f"g{k}{side}", f"g{k}{other}"      # gate-drive top plates
    pwell, nwell, tub = f"pw{k}{side}", f"nw{k}{side}", f"dnw{k}"
    mirror = upper != "A"
    note = (lambda words: "mirror of A") if mirror else (lambda words: words)

    # Gate plates. Stage 1: the gate plate g is clamped high to v1 and drives
    # the twin PMOS down to v1 - vin, a full vin of drive at any v1 (restored
    # to vin it starved the PMOS at slow_cold); a second plate n, restored to
    # vin, drives the twin NMOS. Stage 2: one gate plate, restored to v1,
    # drives both twin switches; it holds a PMOS vin above v1 in a hold. The
    # flying plates drive no gates: a lifted plate rises only to its stage
    # output, too little above the stage input to turn an NMOS on.
    clamped = k == "1"
    restored = f"n{k}{side}" if clamped else gate        # NMOS gate-drive plate
    restored_twin = f"n{k}{other}" if clamped else gate_twin
    ngate = restored_twin

    # transfer switches
    sheet.mos(f"MN{k}{upper}", "nfet_01v8_lvt", plate, ngate, low, pwell,
              NMOS_W, NMOS_L, NMOS_NF,
              note("restores the plate to the stage input; own p-well for forward body bias"))
    pbody = tub if clamped else nwell
    sheet.mos(f"MP{k}{upper}", "pfet_01v8_lvt", plate, gate_twin, high, pbody,
              PMOS_W, PMOS_L[k], PMOS_NF,
              note("transfers the lifted plate; gate on the twin gate plate"))

    # capacitors
    sheet.mim(f"C{k}{upper}", plate, phase, FLY_SIDE, FLY_SIDE,
              note("14.6 pF flying capacitor, bottom plate on the phase"))
    sheet.mim(f"CG{k}{upper}", gate, phase, GATE_SIDE[k], GATE_SIDE[k],
              note("gate plate: only clamped or restored, never discharged into the output"))
    if clamped:
        sheet.mos(f"MH{k}{upper}", "pfet_01v8_lvt", gate, gate_twin, high, tub,
                  GATE_CLAMP_W, 0.35, 1,
                  note("clamps the gate plate's high level to v1: a held off PMOS "
                       "has its gate on its source"))
        sheet.mim(f"CN{k}{upper}", restored, phase, NGATE_SIDE, NGATE_SIDE,
                  note("NMOS gate plate, restored to the stage input"))
    sheet.mos(f"MG{k}{upper}", "nfet_01v8_lvt", restored, twin, low, pwell,
              GATE_RESTORE_W, 0.35, 1,
              note("restores the NMOS gate plate to the stage input, gated by the twin "
                   "flying plate (a pair gated by the gate plates alone stalled the "
                   "simulator)"))
    sheet.mos(f"ML{k}{upper}", "nfet_01v8_lvt", restored, restored_twin, low, pwell,
              GATE_RESTORE_W, 0.35, 1,
              note("restores the NMOS gate plate from the twin one"))

    # forward body bias of the NMOS: kicked up with its gate
    sheet.mim(f"KN{k}{upper}", pwell, ngate, NKICK_SIDE, NKICK_SIDE,
              note("kicks the p-well up with the gate"))
    sheet.mos(f"RN{k}{upper}", "nfet_01v8_lvt", pwell, plate, low, pwell, RETURN_W, 0.35, 1,
              note("returns the p-well to the stage input while the switch is off"))
    sheet.mos(f"RM{k}{upper}", "nfet_01v8_lvt", pwell, low, plate, pwell, RETURN_W, 0.35, 1,
              note("bounds the p-well: follows a plate that dips below the stage input"))

    # stage 1's PMOS sits in the tub, max(vin, v1): a plate lifted over v1 is
    # within 0.32 V of it (a floating n-well held only to within a threshold
    # of the plate lost 0.54 V at slow_cold). Stage 2's has its own n-well,
    # kicked down with the twin plate for forward body bias.
    if not clamped:
        sheet.mim(f"KP{k}{upper}", nwell, twin, PKICK_SIDE, PKICK_SIDE,
                  note("kicks the n-well down while the switch conducts"))
        sheet.mos(f"RP{k}{upper}", "pfet_01v8_lvt", nwell, plate, high, nwell, RETURN_W, 0.35, 1,
                  note("returns the n-well to the stage output while the switch is off"))
        sheet.mos(f"RQ{k}{upper}", "pfet_01v8_lvt", nwell, high, plate, nwell, BOUND_W, 0.35, 1,
                  note("bounds the n-well: follows a plate lifted above the stage output"))

    # power-down grounds. Stage 1's plate and p-well grounds sit on the
    # substrate. A plate that can swing below ground (stage 2's in start-up,
    # while vout is below vin; stage 1's clamped gate plate while v1 is) has
    # its ground in its own p-well in the stage tub, held at the lower of that
    # plate and ground.
    sub = "vss" if k == "1" else bound_well(sheet, k, side, "g", plate, tub, note)
    sheet.mos(f"ZN{k}{upper}", "nfet_01v8", pwell, "pd", "vss", sub, 1, 0.5, 1,
              note("grounds the p-well in power-down, where the plates are grounded"))
    sheet.mos(f"GT{k}{upper}", "nfet_01v8_lvt", plate, "pd", "vss", sub,
              GROUND_W, 0.35, GROUND_NF,
              note("grounds the plate in power-down; sinks the plate current "
                   "while the phases ramp low at exit"))
    gsub = bound_well(sheet, k, side, "j", gate, tub, note) if clamped else sub
    sheet.mos(f"GG{k}{upper}", "nfet_01v8_lvt", gate, "pd", "vss", gsub, 1, 0.35, 1,
              note("grounds the gate plate in power-down"))
    if clamped:
        sheet.mos(f"GN{k}{upper}", "nfet_01v8_lvt", restored, "pd", "vss", "vss", 1, 0.35, 1,
                  note("grounds the NMOS gate plate in power-down"))

    # junctions, drawn areas (estimated). The p-well diode has its anode off
    # ground; the Makefile netlists it with the kit card less its series resistance.
    sheet.diode(f"DW{k}{upper}", "model__parasitic__diode_pw2dn", pwell, tub, PW_AREA, PW_PERIM,
                note("p-well to the stage tub"))
    if not clamped:
        sheet.diode(f"DN{k}{upper}", "model__parasitic__diode_pd2nw", "vss", nwell,
                    NW_AREA, NW_PERIM, note("PMOS n-well to substrate"))


def stage(sheet, k, low, high):
    sheet.section(f"stage {k}: {low} -> {high}")
    half(sheet, k, "a", low, high)
    half(sheet, k, "b", low, high)
    # deep n-well tub on the higher of the stage rails
    width, length = SELECTOR[k]
    sheet.mos(f"SP{k}A", "pfet_01v8_lvt", f"dnw{k}", high, low, f"dnw{k}", width, length, 1,
              "max selector: the tub follows the higher rail")
    sheet.mos(f"SP{k}B", "pfet_01v8_lvt", f"dnw{k}", low, high, f"dnw{k}", width, length, 1,
              "mirror of A")
    sheet.diode(f"DD{k}", "model__parasitic__diode_ps2dn", "vss", f"dnw{k}",
                DNW_AREA + (2 * NW_AREA if k == "1" else 0), DNW_PERIM,
                "tub to substrate (stage 1: with its PMOS n-wells)")


def main(path):
    sheet = Sheet("sunlift_pump: two-stage cross-coupled charge pump, forward body bias")
    sheet.text("Typed out by gen_pump.py; edit the script, not this file.", 0, -350, 0.3)
    sheet.ports([("vin", "io"), ("vout", "io"), ("vss", "io"),
                 ("pa", "in"), ("pb", "in"), ("pd", "in")])
    sheet.text("Every NMOS has its own p-well, kicked up with its gate and returned to the "
               "stage input when off. Stage 1: PMOS gates on plates clamped high to v1, NMOS "
               "gates on plates restored to vin, PMOS in the tub. Stage 2: one gate plate "
               "restored to v1 drives both switches; PMOS n-wells kicked down while they "
               "conduct. Power-down (pd): every top plate and p-well grounded; stage 2's "
               "grounds sit in p-wells held at the lower of plate and ground.", 0, -150, 0.2)
    for k, low, high in STAGES:
        stage(sheet, k, low, high)
    sheet.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else
         os.path.join(os.path.dirname(os.path.abspath(__file__)), "sunlift_pump.sch"))
