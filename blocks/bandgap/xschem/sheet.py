import os
import re
from pathlib import Path

HERE = Path(__file__).resolve().parent
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", re.M)
PITCH_X, PITCH_Y, ROW = 240, 160, 8
HEADER = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]


def kit_root():
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise EnvironmentError("PDK_ROOT is unset, so the kit's symbols cannot be found")
    return Path(root) / "ihp-sg13g2/libs.tech/xschem"


def symbol_path(symbol):
    for folder in (HERE, kit_root()):
        if (folder / symbol).is_file():
            return folder / symbol
    raise FileNotFoundError(f"no symbol {symbol} here or in the kit")


def pins(symbol):
    """Pin name to its centre, in the order the symbol lists them."""
    found = {}
    for x1, y1, x2, y2, name in PIN.findall(symbol_path(symbol).read_text()):
        found[name] = ((float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2)
    if not found:
        raise ValueError(f"{symbol} has no pins")
    return found


def number(value):
    return f"{value:g}"


class Sheet:
    """A schematic of instances joined by net labels on every pin."""

    def __init__(self, name, note):
        self.name = name
        self.lines = HEADER + [f"T {{{note}}} 0 -260 0 0 0.3 0.3 {{}}"]
        self.ports = []
        self.count = 0
        self.labels = 0

    def port(self, net):
        self.lines.append(f"C {{devices/iopin.sym}} -300 {len(self.ports) * 40} 0 0 {{name=p{len(self.ports)} lab={net}}}")
        self.ports.append(net)

    def place(self, symbol, name, nets, attributes=""):
        where = pins(symbol)
        if set(nets) != set(where):
            raise ValueError(f"{name}: pins {sorted(where)} of {symbol}, nets given for {sorted(nets)}")
        x, y = (self.count % ROW) * PITCH_X, (self.count // ROW) * PITCH_Y
        self.count += 1
        body = f"name={name}" + (f"\n{attributes}" if attributes else "")
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{body}}}")
        for pin, net in nets.items():
            dx, dy = where[pin]
            side = "0 1" if dx > 0 else "0 0"
            self.lines.append(f"C {{devices/lab_pin.sym}} {number(x + dx)} {number(y + dy)} {side} "
                              f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")
            self.labels += 1

    def mos(self, name, kind, w, l, drain, gate, source, body, fingers=1):
        model = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}[kind]
        attributes = f"l={number(l)}u\nw={number(w)}u\nng={fingers}\nm=1\nmodel={model}\nspiceprefix=X"
        self.place(f"sg13g2_pr/{model}.sym", name, {"D": drain, "G": gate, "S": source, "B": body}, attributes)

    def rppd(self, name, w, l, plus, minus, body):
        attributes = f"w={number(w)}e-6\nl={number(l)}e-6\nmodel=rppd\nbody={body}\nspiceprefix=X\nb=0\nm=1"
        self.place("sg13g2_pr/rppd.sym", name, {"P": plus, "M": minus}, attributes)

    def rhigh(self, name, w, l, plus, minus, body):
        attributes = f"w={number(w)}e-6\nl={number(l)}e-6\nmodel=rhigh\nbody={body}\nspiceprefix=X\nb=0\nm=1"
        self.place("sg13g2_pr/rhigh.sym", name, {"P": plus, "M": minus}, attributes)

    def cmim(self, name, w, l, plus, minus):
        attributes = f"model=cap_cmim\nw={number(w)}e-6\nl={number(l)}e-6\nm=1\nspiceprefix=X"
        self.place("sg13g2_pr/cap_cmim.sym", name, {"c0": plus, "c1": minus}, attributes)

    def npn(self, name, collector, base, emitter, substrate):
        attributes = "model=npn13G2\nspiceprefix=X\nNx=1"
        self.place("sg13g2_pr/npn13G2.sym", name, {"C": collector, "B": base, "E": emitter, "S": substrate}, attributes)

    def cell(self, name, instance, nets):
        self.place(f"{name}.sym", instance, nets)

    def write(self, folder=HERE):
        (folder / f"{self.name}.sch").write_text("\n".join(self.lines) + "\n")


def write_symbol(name, left, right, note="", folder=HERE):
    """A box with the ports on its sides, in the order the subcircuit takes them."""
    rows = max(len(left), len(right))
    height = 20 * rows + 20
    lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             f"L 4 -80 -10 80 -10 {{}}", f"L 4 80 -10 80 {height - 10} {{}}",
             f"L 4 80 {height - 10} -80 {height - 10} {{}}", f"L 4 -80 {height - 10} -80 -10 {{}}"]
    for side, names in ((-1, left), (1, right)):
        for index, port in enumerate(names):
            y = 10 + 20 * index
            lines.append(f"L 4 {side * 80} {y} {side * 100} {y} {{}}")
            lines.append(f"B 5 {side * 100 - 2.5} {y - 2.5} {side * 100 + 2.5} {y + 2.5} {{name={port} dir=inout}}")
            flip = "0 0" if side < 0 else "0 1"
            lines.append(f"T {{{port}}} {side * 75} {y - 7} {flip} 0.15 0.15 {{}}")
    lines.append(f"T {{@name}} -80 -30 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} -80 {height - 5} 0 0 0.15 0.15 {{}}")
    if note:
        lines.append(f"T {{{note}}} -70 {height - 30} 0 0 0.12 0.12 {{}}")
    (folder / f"{name}.sym").write_text("\n".join(lines) + "\n")
