#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_clkgen.py  types out sunlift_clkgen.sch, the clock generator
# ---------------------------------------------------------------------------
"""Writes xschem/sunlift_clkgen.sch from the gate list below.

Control of architecture.md revision 3: a power-good, a decision per clock
edge, no time-out path. Delay: 50 % in to 50 % out, the worse edge, at ss 0 C
0.6 V into the load named; leakage: from vin at ff 70 C 0.6 V, the worse input
state (vmax at 1.2 V). Both from scratch decks of each gate alone
(build/scratch/gates/gates.py); F = lvt L 0.35, S = lvt L 1, K = weak keeper.

 gate (net)                     devices                      load   delay  leak
 -- gated supply vg (header 16/1 lvt, off in pd; 2 pF MIM) ----------------------
 INV F  ckb                     N .84/.35 P .42/.35          5 fF   3.2 ns  105 nA
 4 INV S d1..ckd (delay)        N .42/1 P .84/1              5 fF  13.3 ns    2 nA
 TG+INV+K cq latch (m, q1)      copy of clk while take       5 fF   5.6 ns    1 nA
 NOR3 F takeb, INV take (P .84/.5)  hi + lo + not enabled 4 fF  11.6 ns   91 nA
 AOI22 F xe = XNOR(clk, copy)   the edge                     8 fF  11.4 ns  169 nA
 NOR2 F cmp, INV cmpb (vmax well)  N 1.26 P 2.52 (stack)  20 fF   7.0 ns  224 nA
 INV F runb (lo), INV F run, INV F ck2 (clk again)          5 fF   5 ns     60 nA
 phase register: 2 INV F feeds (fa, fc 2.52/2.52), 4 TG, 2 weak pairs (K L 1),
   2 INV master buffers (P .84/.5), reset NMOS               5 fF   5.6 ns    1 nA
   below pg (fol = not pg, ready) 2 TG write clk into the slave: the side
   follows clk two gates from the pin (the edge detector and run pulse took
   about 50 ns at ss 0 C)
 plate latch: NOR2 F en (both gate drivers pulling high), INV, 2 TG 2/.35,
   weak pair                                                 5 fF   5.6 ns    1 nA
 -- vin, pre-driver PMOS in the vmax well (0.6 V reverse while vout is up) -----
 NAND2 pw (latch, rdy)          N 8 P 14 (vmax well)       300 fF  17.4 ns   57 nA
 NAND2 xp (pw, rdy)             N 40 stack P 20            1.1 pF  43.8 ns   81 nA
 NOR2 xn (pw, rdyb)             P 52/0.5 stack (body vin) N 12  ~30 ns  ~0.1 uA
 plate driver P 300/0.4 (well switched vin / vmax), N 140/0.35: 31 pF, 10-90 %
   about 100 ns at ss 0 C 0.6 V; Ion >= 300 uA / 230 uA, off-P 2.9 nA/um at ff 0.8 V
 NOR2 S + INV S won/woff (plate drivers: side request and ready), shifter
   (2 N 4/.35, 2 P .42/4 on vmax), 2 INV vmax buffers, 2 P 16/1 well
   switches: per driver, plate and gate
 NAND3 gen (own plate sensed near 70 % of vin by a skewed INV pair, side, ok)
   N 8 stack, P 8/0.5 (side), body vin
   ok = other gate high, rdy and the twin plate below ~25 % of vin (skewed INV,
   NAND3, INV)
 NOR2 xg (gen, pd)              P 48/0.5 stack (body vin) N 16  ~10 ns  ~0.1 uA
 gate driver P 120/0.4 (well switched on the side: to vin as the side leaves,
   ahead of the break), N 80/0.35: 4 pF
 -- vin, off the decision path -------------------------------------------------
 INV S / NAND2 S / NOR2 S       N .42/1 P .84/1 (stack 1.68) 5 fF  13-21 ns  2-3.5 nA
 counter: 4 toggle flip-flops (TG F, NOR2 S, NAND2 S, INV S, 2 K L 8): exit
   count after pd, then holds in a row; c1 clock NOR2 S gated by idle
 ready latch (2 NAND2 S), decodes setb (count 7, NAND3 S), g12b (count 6,
   pdg falls), t3/g3/ramp2 (count 3 on), t5/hold (count 5 on), pdgb, pdg, ramp, clrr,
   idle, allow, deb (NAND3 S), pgb, togb, run flag (NAND2, NAND3, r1, r2)
 exit ramp, a plate: res_xhigh_po_0p69 L 14 + N 10/0.35 from pd falling, a
   second L 10 + N 10/0.35 from count 3, a clamp N 1/1 from count 5, pdg
   falls at count 6, ready at count 7 (about 3.5 to 4 us after pd falls;
   counted in clk periods from the gated logic's start); each step within
   15 uA a plate
 park: P 2/0.5 a plate, on in pd (drivers off with 0 V across them)
 vmax selector: P 4/0.5 and 20/0.5 cross-coupled, 4 pF MIM

The count is well above the plan's 120 to 150 devices: the well switches
(shifter, buffers, switches for four drivers: 48) and the counter flip-flops
(72) are the large items.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sheet import Sheet  # noqa: E402

# ---- device classes ---------------------------------------------------------
F_N = ("nfet_01v8_lvt", 0.84, 0.35)    # 1.1 uA/um at ss 0 C 0.6 V; 0.016 nA/um off at ff 70 C
F_P = ("pfet_01v8_lvt", 0.42, 0.35)    # 2.3 uA/um at ss; 95 nA/um off at ff 70 C 0.6 V
T_N = ("nfet_01v8_lvt", 0.42, 0.35)    # transmission gates: pass devices, no path to a rail
T_P = ("pfet_01v8_lvt", 0.42, 0.35)
T2_N = ("nfet_01v8_lvt", 2.0, 0.35)    # plate-latch gates: drive the first chain stage directly
T2_P = ("pfet_01v8_lvt", 2.0, 0.35)
T4_N = ("nfet_01v8_lvt", 4.0, 0.35)    # plate-latch gates: write the latch within ~10 ns at ss 0 C
T4_P = ("pfet_01v8_lvt", 4.0, 0.35)
S_N = ("nfet_01v8_lvt", 0.42, 1.0)     # off-path logic: L 1
S_P = ("pfet_01v8_lvt", 0.84, 1.0)     # 90 nA at ss, 1 nA off at ff 70 C 0.8 V
S2_P = ("pfet_01v8_lvt", 1.68, 1.0)    # stacked L 1 pull-ups
M_P = ("pfet_01v8_lvt", 0.84, 0.5)     # off the edge path in vg: 0.35 uA at ss, ~20 nA off at ff 70 C
K_N = ("nfet_01v8", 0.42, 8.0)         # weak keepers of the L 1 latches: 12 nA at ss (S_P 90 nA)
K_P = ("pfet_01v8_lvt", 0.42, 8.0)
K1_N = ("nfet_01v8", 0.42, 1.0)        # keepers of the fast latches: ~60 nA at ss, 8x below their writers
K1_P = ("pfet_01v8_lvt", 0.42, 1.0)

# ---- plate and gate drivers -------------------------------------------------
DRV_P = (300, 15, 0.4)      # W, nf, L: ~1.06 uA/um at ss 0 C 0.6 V with the well at vin: >= 300 uA;
                            # off with the well at vmax 1.2 V: 2.9 nA/um at ff 70 C 0.8 V
DRV_N = (140, 7, 0.35)      # ~1.65 uA/um at ss: 230 uA; 0.016 nA/um off. The falling plate still
                            # leads the rising one by 30 ns at ss 0 C (38 ns at 200 um): the
                            # rising edge (P driver, its well switch) sets the skew
GDRV_P = (120, 6, 0.4)      # gate-phase pull-up, well on vmax: ~60 uA at ss, 0.9 nA/um off at ff 0.6 V
GDRV_N = (80, 4, 0.35)      # the make: 4 pF down in ~12 ns at ss 0 C (40 um took 22 ns)
RAMP_L = 15.0               # res_xhigh_po_0p69 length: about 54 kOhm: <= 15 uA at ss 0.6 V (R low) and ff 0.8 V (L 14 gave 15.4 uA)
RAMP2_L = 10.0              # the second path from count 3: about 36 kOhm, the pair <= 15 uA from 0.35 V
PARK = ("pfet_01v8_lvt", 2.0, 0.5)


class ClkSheet(Sheet):
    """The shared Sheet plus the kit's xhigh-poly resistor."""

    def res(self, name, plus, minus, body, w, l, note=""):
        x, y = self.next_slot()
        model = "res_xhigh_po_" + {0.35: "0p35", 0.69: "0p69", 1.41: "1p41"}[w]
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n"
                          f"L={l}\nmodel={model}\nspiceprefix=X\nmult=1}}")
        self.label(x, y - 30, plus, 1)
        self.label(x, y + 30, minus, 1)
        self.label(x - 20, y, body, 0)
        if note:
            self.text(note, x + 70, y - 20)


class Gates:
    """Static CMOS gates as transistors on a Sheet."""

    def __init__(self, sheet):
        self.sheet = sheet
        self.count = 0
        self.pbody = None      # n-well of the PMOS; None: the gate's own supply

    def m(self, kind, d, g, s, b, size, note=""):
        self.count += 1
        model, w, l = size
        if kind == "p" and self.pbody:
            b = self.pbody
        nf = max(1, int(round(w / 20.0))) if w > 20 else 1
        self.sheet.mos(f"M{self.count}", model, d, g, s, b, w, l, nf, note)

    @staticmethod
    def _scale(size, k):
        return (size[0], round(size[1] * k, 2), size[2])

    def inv(self, out, a, vdd, n=F_N, p=F_P, note=""):
        self.m("p", out, a, vdd, vdd, p, note)
        self.m("n", out, a, "vss", "vss", n)

    def nand2(self, out, a, b, vdd, n=F_N, p=F_P, pb=None, note=""):
        """a is the inner (output-side) NMOS; pb sizes b's PMOS."""
        self.m("p", out, a, vdd, vdd, p, note)
        self.m("p", out, b, vdd, vdd, pb or p)
        self.m("n", out, a, f"{out}_n", "vss", n)
        self.m("n", f"{out}_n", b, "vss", "vss", n)

    def nand3(self, out, a, b, c, vdd, n=S_N, p=S_P, note=""):
        for gate in (a, b, c):
            self.m("p", out, gate, vdd, vdd, p, note)
            note = ""
        self.m("n", out, a, f"{out}_n1", "vss", n)
        self.m("n", f"{out}_n1", b, f"{out}_n2", "vss", n)
        self.m("n", f"{out}_n2", c, "vss", "vss", n)

    def nand4(self, out, ins, vdd, n, ps, note=""):
        for gate, p in zip(ins, ps):
            self.m("p", out, gate, vdd, vdd, p, note)
            note = ""
        chain = [out, f"{out}_n1", f"{out}_n2", f"{out}_n3", "vss"]
        for index, gate in enumerate(ins):
            self.m("n", chain[index], gate, chain[index + 1], "vss", n)

    def nor2(self, out, a, b, vdd, n=F_N, p=F_P, nb=None, note=""):
        """b's PMOS sits at the rail (outer), a's at the output."""
        self.m("p", f"{out}_p", b, vdd, vdd, p, note)
        self.m("p", out, a, f"{out}_p", vdd, p)
        self.m("n", out, a, "vss", "vss", n)
        self.m("n", out, b, "vss", "vss", nb or n)

    def nor3(self, out, a, b, c, vdd, n=F_N, p=F_P, note=""):
        self.m("p", f"{out}_p1", c, vdd, vdd, p, note)
        self.m("p", f"{out}_p2", b, f"{out}_p1", vdd, p)
        self.m("p", out, a, f"{out}_p2", vdd, p)
        for gate in (a, b, c):
            self.m("n", out, gate, "vss", "vss", n)

    def aoi22(self, out, a, b, c, d, vdd, n=F_N, p=F_P, note=""):
        """out = not(a*b + c*d)"""
        mid = f"{out}_p"
        self.m("p", mid, a, vdd, vdd, p, note)
        self.m("p", mid, b, vdd, vdd, p)
        self.m("p", out, c, mid, vdd, p)
        self.m("p", out, d, mid, vdd, p)
        self.m("n", out, a, f"{out}_n1", "vss", n)
        self.m("n", f"{out}_n1", b, "vss", "vss", n)
        self.m("n", out, c, f"{out}_n2", "vss", n)
        self.m("n", f"{out}_n2", d, "vss", "vss", n)

    def tgate(self, x, y, on_high, on_low, vdd, note="", n=T_N, p=T_P):
        """passes x-y while on_high is high and on_low is low"""
        self.m("n", x, on_high, y, "vss", n, note)
        self.m("p", x, on_low, y, vdd, p)

    def weak_pair(self, x, y, vdd, note=""):
        """cross-coupled weak inverters: a latch written from strong gates"""
        self.inv(x, y, vdd, K1_N, K1_P, note)
        self.inv(y, x, vdd, K1_N, K1_P)


def counter_ff(g, name, ck, ckb, clr, clrb, note=""):
    """Toggle flip-flop at L 1 with clear, toggling on ck rising.

    Q is the slave node's buffered copy {name}_x, its complement {name}_o.
    The master takes the slave while ck is low, the slave takes the master's
    complement while ck is high; clear forces both latches to zero.
    """
    v = "vin"
    mn, mo, sn, so, sx = (f"{name}_{s}" for s in ("mn", "mo", "sn", "o", "x"))
    g.tgate(sx, mn, ckb, ck, v, note)
    g.nor2(mo, mn, clr, v, S_N, S2_P)
    g.inv(mn, mo, v, K_N, K_P)
    g.tgate(mo, sn, ck, ckb, v)
    g.nand2(so, sn, clrb, v, S_N, S_P)
    g.inv(sn, so, v, K_N, K_P)
    g.inv(sx, so, v, S_N, S_P)
    return sx, so


def well_switch(g, side, off, on, vin_l=1.0):
    """Driver n-well: at vin while the driver PMOS conducts, at vmax when off.

    The shifter reads the side request (the phase register, ahead of the
    break and the plate latch) gated by ready, so the well is at vin before
    the driver turns on and at vmax whenever the driver is off, also through
    the exit ramp; a driver that is about to turn off loses its well a few
    gates early, while its plate is still held.
    """
    s = g.sheet
    nw, y, yb = f"nw_{side}", f"y_{side}", f"yb_{side}"
    g.m("n", yb, off, "vss", "vss", ("nfet_01v8_lvt", 6.0, 0.35),
        "shifter to vmax: y high (vmax) while the driver is off; ~7 uA at ss")
    g.m("n", y, on, "vss", "vss", ("nfet_01v8_lvt", 6.0, 0.35))
    g.m("p", yb, y, "vmax", "vmax", ("pfet_01v8_lvt", 0.42, 4.0),
        "cross-coupled, no static path; L 4: about 1 uA at Vgs -1.2 V, loses to the NMOS")
    g.m("p", y, yb, "vmax", "vmax", ("pfet_01v8_lvt", 0.42, 4.0))
    yo, ybo = f"yo_{side}", f"ybo_{side}"
    g.inv(yo, yb, "vmax", ("nfet_01v8_lvt", 2.0, 0.35), ("pfet_01v8_lvt", 2.0, 0.5),
          "vmax buffers: the slow shifter drives only these")
    g.inv(ybo, y, "vmax", ("nfet_01v8_lvt", 2.0, 0.35), ("pfet_01v8_lvt", 2.0, 0.5))
    g.m("p", nw, ybo, "vmax", "vmax", ("pfet_01v8_lvt", 16.0, 1.0),
        "off: well to vmax, 0.6 V reverse at vin 0.6 V: the off driver leaks 10x less")
    g.m("p", nw, yo, "vin", "vmax", ("pfet_01v8_lvt", 16.0, vin_l),
        "driving: well to vin (zero bias, full drive); L 1: 10 nA from vmax when off")
    s.diode(f"DW{side.upper()}", "model__parasitic__diode_pd2nw", "vss", nw, 600, 120,
            "driver n-well to substrate (p-diffusion card stands in)")


def plate_driver(g, side, latch, twin, other, request):
    """pw = NAND2(twin, rdy), xp = NAND2(pw, rdy), xn = NOR2(pw, rdyb).

    Not ready: xp high and xn low (both drivers off, pw high so both pull-up
    stacks are off); the ramp device takes the plate low, the park device
    holds it high in pd. Equal for pa and pb.
    """
    s, v = g.sheet, "vin"
    pw, xp, xn = (f"{side}_{t}" for t in ("pw", "xp", "xn"))
    s.section(f"plate driver {side}: from the plate latch through equal chains")
    g.nand2(pw, twin, "rdy", v, ("nfet_01v8_lvt", 8.0, 0.35), ("pfet_01v8_lvt", 10.0, 0.5),
            pb=S_P, note="pw = own latch node or not ready; PMOS body at vin: the rising plate's "
            "path (in the vmax well at 14 um it lagged the falling plate)")
    g.pbody = "vmax"    # xp's PMOS in the vmax well: 0.6 V reverse while vout is up
    g.nand2(xp, pw, "rdy", v, ("nfet_01v8_lvt", 40.0, 0.35), ("pfet_01v8_lvt", 20.0, 0.35),
            pb=S_P, note="PMOS driver gate: low to lift the plate")
    g.pbody = None
    g.nor2(xn, pw, "rdyb", v, ("nfet_01v8_lvt", 12.0, 0.35), ("pfet_01v8_lvt", 52.0, 0.5),
           nb=S_N, note="NMOS driver gate: stacked pull-up, off in pd; body at vin: the falling "
           "plate's edge (in the vmax well it lagged the rising plate by 26 ns at ss 0 C)")
    w, nf, l = DRV_P
    s.mos(f"MD{side.upper()}P", "pfet_01v8_lvt", side, xp, "vin", f"nw_{side}", w, l, nf,
          ">= 300 uA at ss 0 C 0.6 V: 31 pF within T/8; well switched")
    w, nf, l = DRV_N
    s.mos(f"MD{side.upper()}N", "nfet_01v8_lvt", side, xn, "vss", "vss", w, l, nf,
          "330 uA at ss 0 C 0.6 V; 3 nA off at ff 70 C")
    on, off = f"{side}_won", f"{side}_woff"
    g.nor2(on, request, "rdyb", v, ("nfet_01v8_lvt", 0.84, 0.35), ("pfet_01v8_lvt", 1.68, 0.35),
           note="well to vin from the side request, ahead of the plate latch; off while not ready; "
           "L 0.35: at L 1 with the switch at L 1 the well reached vin after the driver had turned on "
           "(the rising plate 30 ns behind the falling one at ss 0 C)")
    g.inv(off, on, v, ("nfet_01v8_lvt", 0.84, 0.35), ("pfet_01v8_lvt", 0.84, 0.5))
    well_switch(g, side, off, on)
    s.section(f"plate {side}: exit ramp and power-down park")
    s.res(f"RR{side.upper()}", side, f"{side}_r", "vss", 0.69, RAMP_L,
          "limits the exit ramp to ~12 uA at ff 0.8 V; R C ~1.8 us")
    g.m("n", f"{side}_r", "ramp", "vss", "vss", ("nfet_01v8_lvt", 10.0, 0.35),
        "ramp switch: on from pd falling to ready")
    g.m("p", side, "pdb", "vin", "vin", PARK, "parks the plate high in pd (drivers off, 0 V across)")
    s.res(f"RS{side.upper()}", side, f"{side}_s", "vss", 0.69, RAMP2_L,
          "second ramp path from count 3: the pair about 25 kOhm at ff, <= 15 uA from 0.35 V")
    g.m("n", f"{side}_s", "ramp2", "vss", "vss", ("nfet_01v8_lvt", 10.0, 0.35),
        "second ramp switch: count 3 to ready")
    g.m("n", side, "hold", "vss", "vss", ("nfet_01v8_lvt", 1.0, 1.0),
        "clamp from count 5 to ready: ~10 kOhm at ff, ~10 uA from the 0.1 V tail at ff 0.8 V")


def gate_driver(g, gate, side, away, plate, twin, other):
    """gen = NAND3(own plate high, side, ok), ok = other gate high and rdy: gate low to conduct.

    The plate arrives last (the make): its NMOS sits nearest the output of a
    three-stack; ok is settled long before. The break is gen rising on the
    side's own PMOS, body at vin (in the vmax well it took 57 ns at ss 0 C).
    """
    s, v = g.sheet, "vin"
    gen, xg, ok, okb = f"{gate}_gen", f"{gate}_xg", f"{gate}_ok", f"{gate}_okb"
    s.section(f"gate phase {gate}: break before make")
    low = f"{gate}_tl"
    g.inv(low, twin, v, ("nfet_01v8_lvt", 2.0, 0.35), ("pfet_01v8_lvt", 0.42, 0.35),
          "twin plate low: strong NMOS, weak PMOS: high only below about 25 % of vin (the make "
          "waits for both plates: with the own plate alone it came 4 to 7 ns before the falling "
          "plate's 10 % at ff 70 C)")
    g.nand3(okb, other, "rdy", low, v, ("nfet_01v8_lvt", 2.0, 0.35), ("pfet_01v8_lvt", 0.84, 0.35),
            note="the other gate high, ready, the twin plate low")
    g.inv(ok, okb, v, ("nfet_01v8_lvt", 1.0, 0.35), ("pfet_01v8_lvt", 1.0, 0.35))
    sense1, sense = f"{gate}_ps1", f"{gate}_ps"
    g.inv(sense1, plate, v, ("nfet_01v8_lvt", 0.42, 0.35), ("pfet_01v8_lvt", 4.0, 0.5),
          "plate sense for the make: strong PMOS, weak NMOS (L 0.35: at L 1 it added 40 ns at ss 0 C): "
          "switches near 70 % of vin (at the "
          "NAND's own threshold the make came 3 to 7 ns before the plate's 90 % at tt and ff)")
    g.inv(sense, sense1, v)
    g.m("p", gen, sense, v, v, F_P, "gen low only with the own plate high, on the own side, ok")
    g.m("p", gen, side, v, v, ("pfet_01v8_lvt", 8.0, 0.5), "the break: side leaves, gen rises")
    g.m("p", gen, ok, v, v, F_P)
    g.m("n", gen, sense, f"{gen}_n1", "vss", ("nfet_01v8_lvt", 8.0, 0.35))
    g.m("n", f"{gen}_n1", side, f"{gen}_n2", "vss", ("nfet_01v8_lvt", 8.0, 0.35))
    g.m("n", f"{gen}_n2", ok, "vss", "vss", ("nfet_01v8_lvt", 8.0, 0.35))
    g.nor2(xg, gen, "pdi", v, ("nfet_01v8_lvt", 16.0, 0.35), ("pfet_01v8_lvt", 48.0, 0.5),
           nb=S_N, note="pre-driver; pd forces the gate high with the pull-up stack off; pull-up "
           "body at vin (in the vmax well it took 62 ns to make at ss 0 C), L 0.5 for its leakage "
           "(at L 0.35 with vin body clkgen held 6.8 uA at ff 70 C)")
    w, nf, l = GDRV_P
    s.mos(f"MG{gate.upper()}P", "pfet_01v8_lvt", gate, xg, "vin", f"nw_{gate}", w, l, nf,
          "break: 4 pF up in ~10 ns at ss; well switched: leaks 0.9 nA/um when low")
    w, nf, l = GDRV_N
    s.mos(f"MG{gate.upper()}N", "nfet_01v8_lvt", gate, xg, "vss", "vss", w, l, nf, "make")
    well_switch(g, gate, side, away)


def decision(g):
    s, v = g.sheet, "vg"
    s.section("decision path (gated supply vg): edge detector, cmp, run")
    g.inv("ckb", "clk", v, note="clk from the node's oscillator, 0..vin")
    for k, (src, dst) in enumerate((("ckb", "d1"), ("d1", "d2"), ("d2", "d3"), ("d3", "ckd"))):
        g.inv(dst, src, v, S_N, S_P, "delay at L 1: the edge pulse below pg lasts four gates more" if k == 0 else "")
    g.tgate("ckd", "m", "take", "takeb", v, "copy of clk: m = not clk while take")
    g.inv("q1", "m", v)
    g.inv("m", "q1", v, K1_N, K1_P, "weak keeper of the copy")
    g.nor3("takeb", "hi", "lo", "deb", v, note="take once answered, or when no decision is due")
    g.inv("take", "takeb", v, F_N, M_P)
    g.aoi22("xe", "clk", "m", "ckb", "q1", v, note="XNOR(clk, copy): low from each edge until taken")
    g.nor2("cmp", "xe", "deb", v, ("nfet_01v8_lvt", 1.26, 0.35), ("pfet_01v8_lvt", 2.52, 0.35),
           note="decision request: the edge, when a decision is due")
    g.pbody = "vmax"
    g.inv("cmpb", "cmp", v, ("nfet_01v8_lvt", 0.84, 0.35), ("pfet_01v8_lvt", 1.68, 0.35))
    g.pbody = None
    g.inv("runb", "lo", v, note="run = lo: the accepted decision toggles (below pg the slave "
          "follows clk instead)")
    g.inv("run", "runb", v, ("nfet_01v8_lvt", 1.68, 0.35), ("pfet_01v8_lvt", 0.84, 0.35))
    g.inv("ck2", "ckb", v, note="clk again: below pg the slave follows clk, two gates from the pin")

    s.section("phase register (vg): master-slave toggle, reset to side A while not ready")
    g.inv("fa", "b", v, ("nfet_01v8_lvt", 2.52, 0.35), ("pfet_01v8_lvt", 2.52, 0.35),
          "feeds: fa = not b, fc = not c = b; drive the plate latch and the gate sequencer")
    g.inv("fc", "c", v, ("nfet_01v8_lvt", 2.52, 0.35), ("pfet_01v8_lvt", 2.52, 0.35))
    g.tgate("fa", "a", "runb", "run", v, "master follows the slave while run is low")
    g.tgate("fc", "ab", "runb", "run", v)
    g.weak_pair("a", "ab", v, "master")
    g.inv("ma", "ab", v, F_N, M_P, "ma = a = not b; settled long before run")
    g.inv("mc", "a", v, F_N, M_P)
    g.tgate("ma", "b", "run", "runb", v, "slave takes the master while run is high: b toggles")
    g.tgate("mc", "c", "run", "runb", v)
    g.weak_pair("b", "c", v, "slave: b = side A")
    g.tgate("ck2", "b", "fol", "togb", v, "below pg (fol): the slave follows clk, no edge "
            "detector or run pulse in the path")
    g.tgate("ckb", "c", "fol", "togb", v)
    g.m("n", "c", "rdyb", "vss", "vss", T_N, "reset: side A while not ready")

    s.section("plate latch (vg): takes the side only while both gate drivers pull high")
    g.nor2("en", "ga_xg", "gb_xg", v, ("nfet_01v8_lvt", 0.84, 0.35), ("pfet_01v8_lvt", 2.52, 0.35),
           note="both gate drivers' PMOS on: the plates may move; the 4 pF gate rises through "
           "one 120 um driver while the plate waits three gates")
    g.inv("enb", "en", v, ("nfet_01v8_lvt", 1.68, 0.35), ("pfet_01v8_lvt", 1.68, 0.35))
    g.tgate("fc", "P", "en", "enb", v, "P = side", T4_N, T4_P)
    g.tgate("fa", "Pc", "en", "enb", v, "", T4_N, T4_P)
    g.weak_pair("P", "Pc", v, "plate latch: pa from P, pb from Pc, equal chains")


def control(g):
    s, v = g.sheet, "vin"
    s.section("counter at L 1 (vin): exit count after pd, then holds in a row")
    g.nand2("r1", "cmp", "takeb", v, S_N, S_P,
            note="run flag reset (low): a decision open and not yet answered")
    g.nor2("r2", "pdi", "rdyb", v, S_N, S2_P, note="run flag reset (low): pd or not ready")
    g.nand2("rf", "runb", "rfb", v, ("nfet_01v8_lvt", 0.84, 1.0), S_P,
            note="run flag: set by run (a pulse), held until the next decision opens")
    g.nand3("rfb", "rf", "r1", "r2", v, ("nfet_01v8_lvt", 0.84, 1.0), S_P)
    g.nor2("pdfb", "pdi", "fol", v, S_N, S2_P, note="pd, or below pg once ready (no run pulses there)")
    g.inv("pdf", "pdfb", v, S_N, S_P)
    g.nor3("clrb", "rf", "pdf", "clrr", v, S_N, S2_P, note="count cleared by pd, below pg, by the "
           "run flag, and once at ready")
    g.inv("clr", "clrb", v, S_N, S_P)
    q0, q0b = counter_ff(g, "c0", "q1", "m", "clr", "clrb", "c0 toggles on each rising copy of clk")
    g.nor2("k1", q0, "idle", v, S_N, S2_P, note="c1 clock: c0 falling, stopped in the idle rate")
    g.inv("k1b", "k1", v, S_N, S_P)
    q1, q1b = counter_ff(g, "c1", "k1", "k1b", "clr", "clrb")
    q2, q2b = counter_ff(g, "c2", q1b, q1, "clr", "clrb")
    q3, q3b = counter_ff(g, "c3", q2b, q2, "clr", "clrb", "c3: 16 edges without a run")

    s.section("ready latch and exit decodes (vin)")
    g.nand4("setb", [q2, q1, q0, "ramp"], v, S_N, [S_P] * 4,
            note="count 7 while the exit runs: ready (count 6 to 7 moves c0 only: no glitch); "
            "ramp ends it, so a later count 7 of holds does not clear the count again")
    g.nand2("rl", "setb", "rn", v, S_N, S_P, note="ready latch, reset by pd")
    g.nand2("rn", "rl", "pdb", v, S_N, S_P)
    g.inv("rdyb", "rl", v, ("nfet_01v8_lvt", 2.0, 0.35), ("pfet_01v8_lvt", 0.84, 1.0),
          "rdy and rdyb load about 0.4 pF (the drivers' gating): at L 1 they took 500 ns at ss 0 C")
    g.inv("rdy", "rdyb", v, ("nfet_01v8_lvt", 0.84, 1.0), ("pfet_01v8_lvt", 2.0, 0.5))
    g.nor2("clrr", "setb", "rdyb", v, S_N, S2_P, note="clears the count once at ready (self-ending)")
    g.nand3("g12b", q2, q1, "pdb", v, note="count 6: the grounds open (both plates below 50 mV at "
            "ff 70 C 0.8 V, R high); held through count 7 until ready")
    g.nand2("pdgb", "rdyb", "g12b", v, S_N, S_P)
    g.inv("pdg", "pdgb", v, ("nfet_01v8_lvt", 1.0, 0.5), ("pfet_01v8_lvt", 1.0, 0.5),
          "pump grounds: high in pd and through the ramp")
    g.nor2("ramp", "pdi", "rdy", v, S_N, S2_P, note="exit ramp on from pd falling to ready")
    g.nand2("t3", q1, q0, v, S_N, S_P, note="count 3 on: the second ramp resistor (the first has "
            "taken the plates below 0.5 V at ff 0.8 V, so the pair stays within 15 uA)")
    g.nand2("g3", "t3", q2b, v, S_N, S_P)
    g.inv("g3b", "g3", v, S_N, S_P)
    g.nor2("ramp2", "g3b", "rdy", v, S_N, S2_P)
    g.nor2("t5", q0, q1, v, S_N, S2_P, note="count 5 on: the clamps finish the tail")
    g.nor3("hold", q2b, "t5", "rdy", v, S_N, S2_P)

    s.section("idle rate and decision enable (vin)")
    g.nand2("idleb", q3, "rdy", v, S_N, S_P, note="idle: 16 edges without run (c3)")
    g.inv("idle", "idleb", v, S_N, S_P)
    g.nand2("na", "q1", q0b, v, S_N, S_P, note="one edge in four: copy high, c0 low")
    g.nand2("allow", "idle", "na", v, S_N, S_P)
    g.nand3("deb", "pg", "rdy", "allow", v, note="decision enabled: pg, ready, allowed")
    g.inv("pgb", "pg", v, S_N, S_P)
    g.nand2("togb", "pgb", "rdy", v, S_N, S_P, note="below pg: the phases follow clk")
    g.inv("fol", "togb", v, S_N, S_P)


def main(path):
    sheet = ClkSheet("sunlift_clkgen: decision per clk edge, phase register, gate phases, exit")
    sheet.text("Typed out by gen_clkgen.py; edit the script, not this file.", 0, -350, 0.3)
    sheet.ports([("vin", "io"), ("vout", "io"), ("vss", "io"), ("clk", "in"), ("pd", "in"),
                 ("hi", "in"), ("lo", "in"), ("pg", "in"), ("pa", "out"), ("pb", "out"),
                 ("ga", "out"), ("gb", "out"), ("pdg", "out"), ("cmp", "out"), ("cmpb", "out")])
    sheet.text("Each clk edge opens a decision above pg (every fourth in the idle rate); lo "
               "toggles the phases, hi or no answer by the next edge holds. Below pg every "
               "edge toggles. ga and gb break before and make after each plate edge.",
               0, -200, 0.2)
    g = Gates(sheet)

    sheet.section("supplies: max selector for the driver wells, gated logic supply")
    g.m("p", "vmax", "vout", "vin", "vmax", ("pfet_01v8_lvt", 4.0, 0.5), "vmax = max(vin, vout)")
    g.m("p", "vmax", "vin", "vout", "vmax", ("pfet_01v8_lvt", 20.0, 0.5),
        "supplies the driver wells' charge from vout: ~14 uA at ss 0 C")
    sheet.mim("CX", "vmax", "vss", 45, 45, "4 pF: well charge at each driver edge")
    sheet.diode("DX", "model__parasitic__diode_pd2nw", "vss", "vmax", 400, 100,
                "vmax n-well (selector, shifters, well switches, gate drivers) to substrate")
    g.inv("pdb", "pd", "vin", S_N, S_P)
    g.inv("pdi", "pdb", "vin", S_N, S_P)
    g.m("p", "vg", "pdi", "vin", "vin", ("pfet_01v8_lvt", 16.0, 1.0),
        "header of the decision logic: off in pd, 18 nA at ff 70 C 0.8 V")
    sheet.mim("CG", "vg", "vss", 32, 32, "2 pF: the logic's edge currents")
    sheet.diode("DV", "model__parasitic__diode_pd2nw", "vss", "vin", 300, 80,
                "vin n-wells to substrate")
    sheet.diode("DG", "model__parasitic__diode_pd2nw", "vss", "vg", 100, 40,
                "vg n-well to substrate")

    decision(g)
    control(g)
    plate_driver(g, "pa", "P", "Pc", "pb", "fa")
    plate_driver(g, "pb", "Pc", "P", "pa", "fc")
    gate_driver(g, "ga", "fc", "fa", "pa", "pb", "gb")
    gate_driver(g, "gb", "fa", "fc", "pb", "pa", "ga")
    sheet.write(path)
    print(f"{path}: {g.count + 4} MOS")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else
         os.path.join(os.path.dirname(os.path.abspath(__file__)), "sunlift_clkgen.sch"))
