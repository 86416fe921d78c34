from pathlib import Path

CELLS = Path(__file__).resolve().parents[1]
ROOT = CELLS.parent
HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}"]

# diffusion geometry from W and nf, as in the sky130 xschem library defaults
MOS_PARAMS = '''mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0'''


def notice(script):
    path = Path(script).resolve().relative_to(ROOT)
    return f"written by {path}, edit the script and run it again"


class Sheet:
    def __init__(self, script):
        self.script = script
        self.lines = HEADER + ["K {}", "V {}", "S {}", "E {}"]
        self.pins = 0

    def text(self, s, x, y, size=0.3):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def title(self, s, x=0, y=-900):
        self.text(s, x, y, 0.4)
        self.text(notice(self.script), x, y - 40, 0.25)

    def label(self, x, y, net):
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l lab={net}}}")

    def port(self, kind, x, y, net):
        self.pins += 1
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{self.pins} lab={net}}}")

    def ports(self, ins, outs, ios, x=0, y=-700):
        for column, (kind, nets) in enumerate([("ipin", ins), ("opin", outs), ("iopin", ios)]):
            for row, net in enumerate(nets):
                self.port(kind, x + 120 * column, y + 30 * row, net)

    def fet(self, model, name, x, y, d, g, s, b, W, nf=1, L=0.15, note=None):
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nW={W}\nL={L}\nnf={nf}\n"
                          f"{MOS_PARAMS}\nmodel={model}\nspiceprefix=X\n}}")
        top, bottom = (s, d) if model.startswith("pfet") else (d, s)
        self.label(x + 20, y - 30, top)
        self.label(x - 20, y, g)
        self.label(x + 20, y + 30, bottom)
        self.label(x + 20, y, b)
        if note:
            self.text(note, x + 50, y - 60, 0.2)

    def res(self, name, x, y, top, bottom, body, W, L, note=None):
        self.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 "
                          f"{{name={name} W={W} L={L} model=res_high_po spiceprefix=X mult=1}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.label(x - 20, y, body)
        if note:
            self.text(note, x + 30, y - 60, 0.2)

    def mim(self, name, x, y, top, bottom, W, L):
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                          f"{{name={name} model=cap_mim_m3_1 W={W} L={L} MF=1 spiceprefix=X}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)

    def cap(self, name, x, y, net, value, ground="VSS", note=None):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} value={value}}}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, ground)
        if note:
            self.text(note, x + 30, y - 60, 0.2)

    def save(self, cell):
        (CELLS / f"{cell}.sch").write_text("\n".join(self.lines) + "\n")


def symbol(cell, pins, script):
    # outputs on the right, the rest on the left, pin order kept for the .subckt line
    sides = {"left": [], "right": []}
    for pin, direction in pins:
        sides["right" if direction == "out" else "left"].append(pin)
    bottom = 20 * max(len(sides["left"]), len(sides["right"])) + 10
    out = HEADER + ['K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
                    "V {}", "S {}", "E {}",
                    f"P 4 5 -80 -10 80 -10 80 {bottom} -80 {bottom} -80 -10 {{}}"]

    for pin, direction in pins:
        left = direction != "out"
        side = sides["left" if left else "right"]
        y = 20 * side.index(pin) + 10
        if left:
            out += [f"L 4 -100 {y} -80 {y} {{}}",
                    f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={pin} dir={direction}}}",
                    f"T {{{pin}}} -75 {y - 6} 0 0 0.2 0.2 {{}}"]
        else:
            out += [f"L 4 80 {y} 100 {y} {{}}",
                    f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={pin} dir={direction}}}",
                    f"T {{{pin}}} 75 {y - 6} 0 1 0.2 0.2 {{}}"]

    out += ["T {@symname} 0 -30 0 0 0.3 0.3 {hcenter=true}",
            "T {@name} 0 -50 0 0 0.2 0.2 {hcenter=true}",
            f"T {{{notice(script)}}} 0 {bottom + 10} 0 0 0.1 0.1 {{hcenter=true}}"]
    (CELLS / f"{cell}.sym").write_text("\n".join(out) + "\n")
