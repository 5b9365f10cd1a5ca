"""Text writer for the xschem leaf cells: devices are joined by pin labels."""

from pathlib import Path

JUNCTIONS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')


class Schematic:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0
        self.ports = 0

    def label(self, x, y, net, flip=True):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {int(flip)} {{name=l{self.labels} lab={net}}}")

    def port(self, kind, net):
        """Ports are netlisted in the order they are placed."""
        self.lines.append(f"C {{devices/{kind}.sym}} -400 {-600 + 20 * self.ports} 0 0 {{name=p_{net} lab={net}}}")
        self.ports += 1

    def text(self, text, x, y, size=0.2):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")

    def section(self, text, x, y):
        self.text(text, x, y, 0.3)

    def mos(self, name, model, x, y, d, g, s, b, w, l, nf=1, note=None):
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} nf={nf} mult=1 "
                          f"{JUNCTIONS} model={model} spiceprefix=X}}")
        drain_y = 30 if model.startswith("pfet") else -30
        self.label(x + 20, y + drain_y, d)
        self.label(x - 20, y, g, flip=False)
        self.label(x + 20, y - drain_y, s)
        self.label(x + 20, y, b)
        if note:
            self.text(note, x - 40, y + 45)

    def mim(self, name, x, y, top, bottom, w, l, note=None):
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
                          f"W={w} L={l} MF=1 spiceprefix=X}}")
        self.label(x, y - 30, top, flip=False)
        self.label(x, y + 30, bottom, flip=False)
        if note:
            self.text(note, x - 40, y + 45)

    def write(self, path):
        Path(path).write_text("\n".join(self.lines) + "\n")
