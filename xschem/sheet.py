# ---------------------------------------------------------------------------
# sheet.py  types out xschem schematics from device lists
# ---------------------------------------------------------------------------
"""Places kit symbols on a grid and ties every pin with a net label.

The schematics it writes are connected by labels only, one device a grid
cell, with the reason for each size as a text beside the device.
"""

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# pin offsets of the kit symbols, in the order the netlist lists them
MOS_PINS = {"nmos": (("d", 20, -30), ("g", -20, 0), ("s", 20, 30), ("b", 20, 0)),
            "pmos": (("d", 20, 30), ("g", -20, 0), ("s", 20, -30), ("b", 20, 0))}
TWO_PINS = (("top", 0, -30), ("bottom", 0, 30))

PORT_SYMBOL = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "io": "devices/iopin.sym"}


class Sheet:
    """One schematic: ports, devices on a grid, notes."""

    def __init__(self, title, columns=6, pitch_x=520, pitch_y=200):
        self.lines = [HEADER.rstrip("\n")]
        self.columns = columns
        self.pitch_x = pitch_x
        self.pitch_y = pitch_y
        self.slot = 0
        self.labels = 0
        self.row_base = 0
        self.text(title, 0, -400, 0.4)

    # ---- placement --------------------------------------------------------
    def next_slot(self):
        x = (self.slot % self.columns) * self.pitch_x
        y = self.row_base + (self.slot // self.columns) * self.pitch_y
        self.slot += 1
        return x, y

    def section(self, title):
        """Starts a new row band with a heading."""
        rows = (self.slot + self.columns - 1) // self.columns
        self.row_base += rows * self.pitch_y + 120
        self.slot = 0
        self.text(title, 0, self.row_base - 100, 0.3)

    def text(self, words, x, y, size=0.2):
        words = words.replace("{", "(").replace("}", ")")
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, flip):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    # ---- ports ------------------------------------------------------------
    def ports(self, ports):
        """ports: (name, 'in'|'out'|'io') in the order of the subcircuit."""
        for index, (net, kind) in enumerate(ports):
            self.lines.append(f"C {{{PORT_SYMBOL[kind]}}} -200 {-300 + 30 * index} 0 0 "
                              f"{{name=p{index + 1} lab={net}}}")

    # ---- devices ----------------------------------------------------------
    def mos(self, name, model, d, g, s, b, w, l, nf=1, note=""):
        kind = "pmos" if model.startswith("pfet") else "nmos"
        x, y = self.next_slot()
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n"
            f"W={w}\nL={l}\nnf={nf}\nmult=1\n"
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
            "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
            "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
            "sa=0 sb=0 sd=0\n"
            f"model={model}\nspiceprefix=X\n}}")
        nets = {"d": d, "g": g, "s": s, "b": b}
        for pin, dx, dy in MOS_PINS[kind]:
            self.label(x + dx, y + dy, nets[pin], 0 if dx < 0 else 1)
        if note:
            self.text(note, x + 70, y - 20)

    def mim(self, name, top, bottom, w, l, note=""):
        x, y = self.next_slot()
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                          f"{{name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X}}")
        for (pin, dx, dy), net in zip(TWO_PINS, (top, bottom)):
            self.label(x + dx, y + dy, net, 1)
        if note:
            self.text(note, x + 70, y - 20)

    def diode(self, name, model, anode, cathode, area, perim, note=""):
        x, y = self.next_slot()
        self.lines.append(f"C {{sky130_fd_pr/diode.sym}} {x} {y} 0 0 {{name={name}\n"
                          f"model={model}\narea={area}\nperim={perim}\nspiceprefix=X\n}}")
        self.label(x, y + 30, anode, 1)
        self.label(x, y - 30, cathode, 1)
        if note:
            self.text(note, x + 70, y - 20)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")
