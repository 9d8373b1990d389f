#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_clkgen.py  types out sunlift_clkgen.sch, the clock generator
# ---------------------------------------------------------------------------
"""Writes xschem/sunlift_clkgen.sch from a gate list.

The control is a few static CMOS gates and latches, so the schematic is
typed out gate by gate; every gate becomes its transistors.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import Sheet  # noqa: E402

# ---- sizes -----------------------------------------------------------------
NL = ("nfet_01v8_lvt", 0.84, 0.35)      # logic NMOS: lvt L 0.35 gives 4x the current of L 0.15 at ss 0 C 0.6 V
PL = ("pfet_01v8_lvt", 0.42, 0.35)      # logic PMOS, L 0.35 is the lvt minimum
ND = ("nfet_01v8_lvt", 0.84, 0.35)      # delay-chain NMOS, as the logic so the windows track it
NS = ("nfet_01v8_lvt", 0.42, 0.35)      # counter NMOS: off the decision path, half width for energy
PD = ("pfet_01v8_lvt", 0.42, 0.35)      # delay-chain PMOS
P_STAGES = 6                            # chain stages in window P (toggle on a timeout)
W_STAGES = 14                           # chain stages in window E (comparator reset)
NX = ("nfet_01v8_lvt", 12.0, 0.35)      # second pre-driver NMOS
PX = ("pfet_01v8_lvt", 6.0, 0.35)       # second pre-driver PMOS
NG = ("nfet_01v8_lvt", 1.0, 0.35)       # driver-input NOR NMOS
CN = ("nfet_01v8_lvt", 1.68, 0.35)      # cmp line buffer NMOS
CP = ("pfet_01v8_lvt", 1.68, 0.35)      # cmp line buffer PMOS
NW = ("nfet_01v8_lvt", 1.68, 0.35)      # three-high NMOS stack
PG = ("pfet_01v8_lvt", 2.0, 0.5)        # driver-input NOR PMOS, off in power-down: L 0.5 and the stack for leakage
HEADER = ("pfet_01v8_lvt", 40, 1.0)     # pd-gated header of the logic supply
DRV_P = (80, 8, 0.35)                   # plate driver PMOS W, nf, L
DRV_N = (160, 16, 0.35)                 # plate driver NMOS W, nf, L
PRE_P = (48, 1.0)                       # pre-driver PMOS W, L: off in power-down, L 1 leaks 0.4 nA/um at ff 70 C
PRE_N = (16, 0.35)                      # pre-driver NMOS W, L
KICK = 3.0                              # n-well kick MIM side, um


class Gates:
    """Static CMOS gates as transistors on a Sheet."""

    def __init__(self, sheet):
        self.sheet = sheet
        self.count = 0
        self.nmos = NL

    def _m(self, kind, d, g, s, b, size=None, note=""):
        self.count += 1
        model, w, l = size or (self.nmos if kind == "n" else PL)
        self.sheet.mos(f"M{self.count}", model, d, g, s, b, w, l, 1, note)

    def inv(self, out, a, vdd, n=None, p=None, note=""):
        self._m("p", out, a, vdd, vdd, p, note)
        self._m("n", out, a, "vss", "vss", n)

    def nand2(self, out, a, b, vdd, note=""):
        mid = f"{out}_n"
        self._m("p", out, a, vdd, vdd, note=note)
        self._m("p", out, b, vdd, vdd)
        self._m("n", out, a, mid, "vss")
        self._m("n", mid, b, "vss", "vss")

    def nand3(self, out, a, b, c, vdd, note="", n=None):
        self._m("p", out, a, vdd, vdd, note=note)
        self._m("p", out, b, vdd, vdd)
        self._m("p", out, c, vdd, vdd)
        self._m("n", out, a, f"{out}_n1", "vss", n)
        self._m("n", f"{out}_n1", b, f"{out}_n2", "vss", n)
        self._m("n", f"{out}_n2", c, "vss", "vss", n)

    def nand4(self, out, a, b, c, d, vdd, note="", n=None):
        self._m("p", out, a, vdd, vdd, note=note)
        for gate in (b, c, d):
            self._m("p", out, gate, vdd, vdd)
        chain = [out, f"{out}_n1", f"{out}_n2", f"{out}_n3", "vss"]
        for index, gate in enumerate((a, b, c, d)):
            self._m("n", chain[index], gate, chain[index + 1], "vss", n)

    def nor2(self, out, a, b, vdd, note="", n=None, p=None):
        mid = f"{out}_p"
        self._m("p", mid, a, vdd, vdd, p, note)
        self._m("p", out, b, mid, vdd, p)
        self._m("n", out, a, "vss", "vss", n)
        self._m("n", out, b, "vss", "vss", n)

    def aoi22(self, out, a, b, c, d, vdd, note=""):
        """out = not(a*b + c*d)"""
        mid = f"{out}_p"
        self._m("p", mid, a, vdd, vdd, note=note)
        self._m("p", mid, b, vdd, vdd)
        self._m("p", out, c, mid, vdd)
        self._m("p", out, d, mid, vdd)
        self._m("n", out, a, f"{out}_n1", "vss")
        self._m("n", f"{out}_n1", b, "vss", "vss")
        self._m("n", out, c, f"{out}_n2", "vss")
        self._m("n", f"{out}_n2", d, "vss", "vss")

    def oai21(self, out, a, b, c, vdd, note=""):
        """out = not((a + b) * c)"""
        self._m("p", f"{out}_p", a, vdd, vdd, note=note)
        self._m("p", out, b, f"{out}_p", vdd)
        self._m("p", out, c, vdd, vdd)
        self._m("n", out, c, f"{out}_n", "vss")
        self._m("n", f"{out}_n", a, "vss", "vss")
        self._m("n", f"{out}_n", b, "vss", "vss")

    def tgate(self, x, y, on_high, on_low, vdd, note=""):
        """passes x-y while on_high is high and on_low is low"""
        self._m("n", x, on_high, y, "vss", note=note)
        self._m("p", x, on_low, y, vdd)


def toggle_ff(gates, name, clock, clear=None, clear_b=None, note=""):
    """Rising-edge toggle flip-flop; q is the output, d its complement.

    With a clear, the clear forces the master's output high and the slave's
    output low, so the flip-flop clears whichever latch is open; without one
    those two gates are plain inverters.
    """
    g, v = gates, "vg"
    ckn, ckp = f"{name}_cn", f"{name}_cp"
    m, mb, mf = f"{name}_m", f"{name}_mb", f"{name}_mf"
    sl, q, d = f"{name}_s", f"{name}_q", f"{name}_d"
    g.inv(ckn, clock, v, note=note)
    g.inv(ckp, ckn, v)
    g.tgate(d, m, ckn, ckp, v, "master, open while the clock is low")
    if clear is None:
        g.inv(mb, m, v)
    else:
        g.nand2(mb, m, clear_b, v)
    g.inv(mf, mb, v)
    g.tgate(mf, m, ckp, ckn, v, "master keeper")
    g.tgate(mb, sl, ckp, ckn, v, "slave, open while the clock is high")
    if clear is None:
        g.inv(q, sl, v)
    else:
        g.nor2(q, sl, clear, v)
    g.inv(d, q, v, note="d = not q: the flip-flop toggles")
    g.tgate(d, sl, ckn, ckp, v, "slave keeper")
    return q, d


def idle_rate(gates):
    """After 16 holds in a row a decision opens on every fourth edge only.

    A hold counter clocked by hi saturates in IDLE; RUN clears it, so the
    first run returns to a decision on every edge. At 5 uA the longest hold
    run is about six edges, so the idle rate never engages under load.
    """
    s, g, v = gates.sheet, gates, "vg"
    g.nmos = NS
    s.section("idle rate: 16 holds in a row set IDLE; RUN clears it")
    g.nor2("hclk", "hb", "idle", v, "counts a hold until IDLE saturates the count")
    clock = "hclk"
    for bit in range(4):
        _, clock = toggle_ff(gates, f"h{bit}", clock, "rc", "rcb")
    toggle_ff(gates, "hs", clock, "rc", "rcb", "fifth stage: IDLE, set by the sixteenth hold")
    g.inv("idleb", "hs_q", v)
    g.inv("idle", "idleb", v)

    s.section("idle rate: edge count, decisions on count 0 only")
    _, c0b = toggle_ff(gates, "c0", "p", "vss", "vg", "edge counter, free running")
    c1, _ = toggle_ff(gates, "c1", c0b, "vss", "vg")
    g.nor2("cz", "c0_q", c1, v, "high on every fourth edge")
    g.nand2("allow", "idle", "czb", v)
    g.inv("czb", "cz", v)
    g.nmos = NL


def control(gates):
    s, g, v = gates.sheet, gates, "vg"

    s.section("clock edges: window E from each edge, its first part P, the rest K")
    g.inv("c0", "clk", v, note="clk arrives at vin level; the gated supply sits just below")
    g.inv("c1", "c0", v)
    prev = "c1"
    for k in range(1, W_STAGES + 1):
        g.inv(f"e{k}", prev, v, ND, PD, "one step of the edge windows")
        prev = f"e{k}"
    g.inv("a1b", f"e{P_STAGES}", v)
    g.inv("a2b", f"e{W_STAGES}", v)
    g.aoi22("pn", "c1", "a1b", "c0", f"e{P_STAGES}", v,
            "XNOR: low while clk and its short tap differ (window P)")
    g.inv("p", "pn", v)
    g.aoi22("eb", "c1", "a2b", "c0", f"e{W_STAGES}", v,
            "XNOR: low while clk and its long tap differ (window E)")
    g.inv("e", "eb", v)
    g.nand2("kb", "e", "pn", v, "low in E after P (window K)")

    s.section("result inputs (vin-level lines from the comparator, low in reset)")
    g.inv("hb", "hi", v)
    g.inv("lb", "lo", v)

    s.section("RUN: set by a low result or by an edge that finds the decision open")
    g.oai21("runs", "lo", "p", "arm", v, "set: arm and (lo or P)")
    g.nand2("run", "runs", "runr", v)
    g.nand2("runr", "run", "phn", v, "cleared once the phase flip-flop has toggled: RUN is a "
            "pulse that the flip-flop itself ends, so the next decision never waits on it")
    g.inv("rcb", "run", v, note="buffered not-RUN for the latches and the counter clear")
    g.inv("rc", "rcb", v)

    s.section("OPEN: a decision is owed from window K until it opens")
    g.inv("k", "kb", v)
    g.nand2("ks", "k", "allow", v, "in the idle rate only every fourth edge opens a decision")
    g.nand2("open", "ks", "openr", v)
    g.nand2("openr", "open", "opc", v)
    g.nand2("opc", "arm", "rcb", v, "cleared once ARM is set with RUN low; OPEN set in window K "
            "survives a timed-out decision that is still closing")

    idle_rate(gates)

    s.section("ARM: the decision is open; opens only once both result lines are low")
    g.nand3("arms", "open", "hb", "lb", v, "opens with both result lines low, so a late result "
            "from a timed-out decision is ignored; it need not wait for RUN, which the phase "
            "flip-flop ends on its own; a wide stack", NW)
    g.nor2("armr", "hi", "run", v, "cleared by a high result or by RUN")
    g.nand2("arm", "arms", "armb", v)
    g.nand2("armb", "arm", "armr", v)

    s.section("decision request: cmp high while ARM and outside the edge windows")
    g.nand2("cmpn", "arm", "eb", v)
    g.inv("cmp", "cmpn", v, CN, CP, "drives the up-shifter and its wire")
    g.inv("cmpb", "cmp", v, CN, CP)

    s.section("phase flip-flop: toggles on each rising RUN")
    q, d = toggle_ff(gates, "ph", "run")
    g.aoi22("phn", q, "ph_mf", d, "ph_mb", v, "low once q has taken the master's value: the toggle is done")
    return q, d


def driver(gates, phase, q):
    s, g = gates.sheet, gates
    x1, x2, x3, nw = f"{phase}1", f"{phase}2", f"{phase}3", f"nw_{phase}"
    s.section(f"plate driver {phase} (from vin; parked high in power-down)")
    g.nor2(x1, q, "pd", "vin", "pd high forces the plate high: the NMOS driver, not the "
           "wide PMOS, is what leaks in power-down", NG, PG)
    g.inv(x2, x1, "vin", NX, PX, "pre-driver, taper about 6")
    g._m("p", x3, x2, "vin", "vin", ("pfet_01v8_lvt",) + PRE_P, "pre-driver of the plate driver")
    g._m("n", x3, x2, "vss", "vss", ("nfet_01v8_lvt",) + PRE_N)
    w, nf, l = DRV_P
    s.mos(f"MD{phase.upper()}P", "pfet_01v8_lvt", phase, x3, "vin", nw, w, l, nf,
          "about 200 uA at ss 0 C 0.6 V with forward body bias: the plate swings in under T/8; on, so not leaking, in power-down")
    w, nf, l = DRV_N
    s.mos(f"MD{phase.upper()}N", "nfet_01v8_lvt", phase, x3, "vss", "vss", w, l, nf,
          "about 150 uA at ss 0 C 0.6 V (saturated at this Vgs): 24 pF swings in under T/8; L 0.35 gives 4x the current of L 0.15")
    s.mim(f"CK{phase.upper()}", nw, x3, KICK, KICK,
          "kicks the n-well down about 0.2 V with the gate: forward body bias while driving")
    s.mos(f"MR{phase.upper()}", "pfet_01v8_lvt", nw, x2, "vin", nw, 1, 0.35, 1,
          "returns the well to vin while the driver is off; off (gate at vin) while it drives")
    s.diode(f"DN{phase.upper()}", "model__parasitic__diode_pd2nw", "vss", nw, 150, 50,
            "driver n-well to substrate (the kit's p-diffusion to n-well junction stands in)")


def main(path):
    sheet = Sheet("sunlift_clkgen: self-timed phase control and plate drivers")
    sheet.text("Typed out by gen_clkgen.py; edit the script, not this file.", 0, -350, 0.3)
    sheet.ports([("vin", "io"), ("vss", "io"), ("clk", "in"), ("pd", "in"), ("hi", "in"),
                 ("lo", "in"), ("pa", "out"), ("pb", "out"), ("cmp", "out"), ("cmpb", "out")])
    sheet.text("Each clk edge opens a decision after window K. A low result toggles the "
               "phases, a high result holds them, and an edge that finds the decision still "
               "open toggles them there and ignores its late result. pa and pb are exact "
               "complements with simultaneous edges.", 0, -200, 0.2)
    gates = Gates(sheet)

    sheet.section("logic supply: pd-gated header and local decoupling")
    model, w, l = HEADER
    sheet.mos("MH", model, "vg", "pd", "vin", "vin", w, l, 1,
              "24 kOhm at ss 0 C 0.6 V; L 1 leaks 0.4 nA/um at ff 70 C when off")
    sheet.mim("CH", "vg", "vss", 32, 32, "2 pF: supplies the logic's edge currents")
    sheet.diode("DV", "model__parasitic__diode_pd2nw", "vss", "vin", 200, 60,
                "logic and header n-well to substrate")

    q, d = control(gates)
    driver(gates, "pa", q)
    driver(gates, "pb", d)
    sheet.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else
         os.path.join(os.path.dirname(os.path.abspath(__file__)), "sunlift_clkgen.sch"))
