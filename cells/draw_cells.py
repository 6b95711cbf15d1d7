#!/usr/bin/env python3
# ==============================================================================
# draw_cells.py  types out the six leaf-cell schematics and symbols
# ==============================================================================

# The schematics in this folder are written by this script, so a change of
# size or wiring is made here and the files are typed out again:
#   python3 cells/draw_cells.py cells

import sys
from pathlib import Path

OUT = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
VERSION = "v {xschem version=3.4.7 file_version=1.2\n"
RULE = "* " + "-" * 66

MOS_PINS = {  # pin name -> offset, in symbol netlist order
    "nfet": [("d", 20, -30), ("g", -20, 0), ("s", 20, 30), ("b", 20, 0)],
    "pfet": [("d", 20, 30), ("g", -20, 0), ("s", 20, -30), ("b", 20, 0)],
}
RES_PINS = [("m", 0, 30), ("p", 0, -30), ("b", -20, 0)]
CAP_PINS = [("p", 0, -30), ("m", 0, 30)]

MOS_BODY = """L={L}
W={W}
nf={nf}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X"""


def transform(px, py, rot, flip):
    if flip:
        px = -px
    for _ in range(rot):
        px, py = -py, px
    return px, py


class Sheet:
    def __init__(self, cell, title):
        self.cell = cell
        self.title = title
        self.lines = []
        self.texts = []
        self.wires = []
        self.label_count = 0

    # net label at the end of a short stub
    def label(self, x, y, dx, dy, net, stub=20):
        ex, ey = x + dx * stub, y + dy * stub
        (x1, y1), (x2, y2) = sorted([(x, y), (ex, ey)])
        self.wires.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")
        self.label_count += 1
        flip = 0 if dx < 0 else 1
        self.lines.append(
            f"C {{lab_pin.sym}} {ex} {ey} 0 {flip} {{name=l{self.label_count} sig_type=std_logic lab={net}}}")

    def wire_pins(self, x, y, rot, flip, pins, nets):
        for (pin, px, py), net in zip(pins, nets):
            tx, ty = transform(px, py, rot, flip)
            if ty < 0:
                dx, dy = 0, -1
            elif ty > 0:
                dx, dy = 0, 1
            else:
                dx, dy = (-1 if tx < 0 else 1), 0
            stub = 40 if pin == "b" and dx > 0 else 20
            self.label(x + tx, y + ty, dx, dy, net, stub)

    def text(self, body, x, y, size=0.3, layer=None):
        props = f"layer={layer}" if layer is not None else ""
        self.texts.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{{props}}}")

    def note(self, body, x, y):
        self.text(body, x, y, 0.25, layer=8)

    def heading(self, body, x, y):
        self.text(body, x, y, 0.45, layer=4)

    def mos(self, kind, model, name, x, y, nets, W, L, nf=1, reason=None, flip=0):
        symbol = f"sky130_fd_pr/{model}.sym"
        body = MOS_BODY.format(W=W, L=L, nf=nf, model=model)
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 {flip} {{name={name}\n{body}\n}}")
        self.wire_pins(x, y, 0, flip, MOS_PINS[kind], nets)
        if reason:
            self.note(reason, x - 40, y + 75)

    def nfet(self, *args, **kwargs):
        model = kwargs.pop("model", "nfet_01v8")
        self.mos("nfet", model, *args, **kwargs)

    def pfet(self, *args, **kwargs):
        self.mos("pfet", "pfet_01v8", *args, **kwargs)

    # nets are (top, bottom, body); drawn rotated so pin m sits on top
    def res(self, name, x, y, top, bottom, body, reason=None):
        self.lines.append(
            f"C {{sky130_fd_pr/res_xhigh_po.sym}} {x} {y} 2 1 "
            f"{{name={name}\nW=2.85\nL=34.86\nmodel=res_xhigh_po\nspiceprefix=X\nmult=1}}")
        self.wire_pins(x, y, 2, 1, RES_PINS, [top, bottom, body])
        if reason:
            self.note(reason, x - 40, y + 75)

    def mim(self, name, x, y, top, bottom, reason=None):
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
            f"{{name={name} model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}}")
        self.wire_pins(x, y, 0, 0, CAP_PINS, [top, bottom])
        if reason:
            self.note(reason, x - 40, y + 75)

    def wire_load(self, net, ground, value, x, y):
        self.lines.append(
            f"C {{capa.sym}} {x} {y} 0 0 {{name=cwire_{net}\nm=1\nvalue={value}\nlvs_ignore=open}}")
        self.wire_pins(x, y, 0, 0, CAP_PINS, [net, ground])
        self.note("estimated\nwire load", x - 25, y + 75)

    def ports(self, ports, x, y):
        for index, (net, kind) in enumerate(ports):
            self.lines.append(
                f"C {{{kind}.sym}} {x} {y + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    def write(self):
        header = f"{VERSION}{RULE}\n* {self.cell}.sch\n* {self.title}\n* typed out by draw_cells.py\n{RULE}\n}}\n"
        body = "G {}\nK {}\nV {}\nS {}\nE {}\n"
        text = header + body + "\n".join(self.texts + self.wires + self.lines) + "\n"
        (OUT / f"{self.cell}.sch").write_text(text)


# symbol with a box, supply pins on top and bottom, signals on the sides
def symbol(cell, title, pins, width=140):
    side = {"left": [], "right": [], "top": [], "bottom": []}
    for net, direction, edge in pins:
        side[edge].append(net)
    rows = max(len(side["left"]), len(side["right"]), 1)
    half_h = 20 * rows + 20
    half_w = width // 2

    def line(layer, x1, y1, x2, y2):
        (x1, y1), (x2, y2) = sorted([(x1, y1), (x2, y2)])
        return f"L {layer} {x1} {y1} {x2} {y2} {{}}"

    outline = [line(4, -half_w, -half_h, half_w, -half_h), line(4, half_w, -half_h, half_w, half_h),
               line(4, -half_w, half_h, half_w, half_h), line(4, -half_w, -half_h, -half_w, half_h)]
    leads, boxes, texts = [], [], []
    for net, direction, edge in pins:
        members = side[edge]
        index = members.index(net)
        if edge in ("left", "right"):
            y = -20 * (len(members) - 1) + 40 * index
            sign = -1 if edge == "left" else 1
            x_end, x_box = sign * (half_w + 20), sign * half_w
            leads.append(line(7, x_end, y, x_box, y))
            boxes.append(f"B 5 {x_end - 2.5} {y - 2.5} {x_end + 2.5} {y + 2.5} {{name={net} dir={direction}}}")
            anchor = x_box - sign * 5
            texts.append(f"T {{{net}}} {anchor} {y - 6} 0 {1 if edge == 'right' else 0} 0.2 0.2 {{}}")
        else:
            x = -40 * (len(members) - 1) // 2 + 40 * index
            sign = -1 if edge == "top" else 1
            y_end, y_box = sign * (half_h + 20), sign * half_h
            leads.append(line(7, x, y_end, x, y_box))
            boxes.append(f"B 5 {x - 2.5} {y_end - 2.5} {x + 2.5} {y_end + 2.5} {{name={net} dir={direction}}}")
            offset = 5 if edge == "top" else -17
            texts.append(f"T {{{net}}} {x - 8} {y_box + offset} 0 0 0.2 0.2 {{}}")
    texts.append(f"T {{@symname}} {-half_w} {-half_h - 38} 0 0 0.3 0.3 {{}}")
    texts.append(f"T {{@name}} {half_w + 5} {-half_h - 20} 0 0 0.2 0.2 {{}}")
    head = [f"{VERSION}{RULE}\n* {cell}.sym\n* {title}\n{RULE}\n}}",
            "G {}",
            'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
            "V {}", "S {}", "E {}"]
    (OUT / f"{cell}.sym").write_text("\n".join(head + outline + leads + boxes + texts) + "\n")


# ----------------------------------------------------------------------
# ldo_ota
# ----------------------------------------------------------------------
def ldo_ota():
    title = "Error amplifier, five-transistor OTA"
    s = Sheet("ldo_ota", title)
    s.ports([("vin", "iopin"), ("vss", "iopin"), ("vbn", "ipin"),
             ("inp", "ipin"), ("inn", "ipin"), ("out", "opin")], -400, -300)
    s.heading("Mirror", -60, -400)
    s.pfet("m3", 0, -300, ["nd", "nd", "vin", "vin"], W=20, L=8,
           reason="160 um2 for offset\nweak inversion")
    s.pfet("m4", 300, -300, ["out", "nd", "vin", "vin"], W=20, L=8, reason="matched to m3")
    s.heading("Input pair", -60, -160)
    s.nfet("m1", 0, -60, ["nd", "inp", "tail", "vss"], W=5, L=8, model="nfet_01v8_lvt",
           reason="40 um2 for offset\ngm/ID near 20 at 0.3 uA")
    s.nfet("m2", 300, -60, ["out", "inn", "tail", "vss"], W=5, L=8, model="nfet_01v8_lvt",
           reason="matched to m1")
    s.heading("Tail", 90, 80)
    s.nfet("m5", 150, 180, ["tail", "vbn", "vss", "vss"], W=4, L=8,
           reason="bias diode size, 1:1")
    s.heading("Wire loads", 580, -400)
    s.wire_load("nd", "vss", "5f", 620, -300)
    s.wire_load("out", "vss", "10f", 760, -300)
    s.wire_load("tail", "vss", "5f", 900, -300)
    s.write()
    symbol("ldo_ota", title, [("vin", "inout", "top"), ("vss", "inout", "bottom"),
                              ("vbn", "in", "left"), ("inp", "in", "left"),
                              ("inn", "in", "left"), ("out", "out", "right")])


# ----------------------------------------------------------------------
# ldo_pass
# ----------------------------------------------------------------------
def ldo_pass():
    title = "PMOS pass device"
    s = Sheet("ldo_pass", title)
    s.ports([("vin", "iopin"), ("gate", "ipin"), ("vout", "iopin")], -400, -200)
    s.pfet("m1", 0, 0, ["vout", "gate", "vin", "vin"], W=175, L=0.4, nf=35,
           reason="W set by undershoot\ngm/ID 16 at 104 uA, ss_cold\n5 um fingers")
    s.heading("Wire loads", 260, -120)
    s.wire_load("gate", "vin", "30f", 300, 0)
    s.wire_load("vout", "vin", "30f", 440, 0)
    s.write()
    symbol("ldo_pass", title, [("vin", "inout", "top"), ("gate", "in", "left"),
                               ("vout", "inout", "bottom")], width=100)


# ----------------------------------------------------------------------
# ldo_cc
# ----------------------------------------------------------------------
def ldo_cc():
    title = "Miller compensation capacitor, ten MIM units"
    s = Sheet("ldo_cc", title)
    s.ports([("top", "iopin"), ("bot", "iopin")], -300, -200)
    for index in range(10):
        s.mim(f"c{index + 1}", 160 * index, 0, "top", "bot", reason="8.1 pF array unit")
    s.note("No wire load in this cell. The gate and vout wiring\n"
           "is estimated in ldo_pass.", 0, 160)
    s.write()
    symbol("ldo_cc", title, [("top", "inout", "top"), ("bot", "inout", "bottom")], width=100)


# ----------------------------------------------------------------------
# ldo_divider
# ----------------------------------------------------------------------
def ldo_divider():
    title = "Feedback divider, fourteen xhigh_po units"
    s = Sheet("ldo_divider", title)
    s.ports([("vout", "iopin"), ("vfb", "opin"), ("vss", "iopin")], -400, -400)
    upper = ["vout", "n1", "n2", "n3", "n4", "vfb"]
    lower = ["vfb", "m1", "m2", "m3", "m4", "m5", "m6", "m7", "m8", "vss"]
    s.heading("Upper string", -60, -300)
    s.res("rd1", 0, -200, "vss", "vss", "vss", reason="end dummy")
    for index in range(5):
        s.res(f"r{index + 1}", 200 * (index + 1), -200, upper[index], upper[index + 1], "vss",
              reason="25 kOhm unit\n100 um2 for matching" if index == 0 else "25 kOhm unit")
    s.heading("Lower string", -60, 20)
    for index in range(9):
        s.res(f"r{index + 6}", 200 * index, 120, lower[index], lower[index + 1], "vss",
              reason="25 kOhm unit")
    s.res("rd2", 200 * 9, 120, "vss", "vss", "vss", reason="end dummy")
    s.heading("Wire loads", 1260, -300)
    s.wire_load("vfb", "vss", "5f", 1300, -200)
    s.wire_load("vout", "vss", "10f", 1440, -200)
    s.write()
    symbol("ldo_divider", title, [("vout", "inout", "top"), ("vfb", "out", "right"),
                                  ("vss", "inout", "bottom")], width=100)


# ----------------------------------------------------------------------
# ldo_enable
# ----------------------------------------------------------------------
def ldo_enable():
    title = "Enable buffer, output pull-down, gate pull-up"
    s = Sheet("ldo_enable", title)
    s.ports([("vin", "iopin"), ("vss", "iopin"), ("en", "ipin"), ("on", "opin"),
             ("onb", "opin"), ("gate", "iopin"), ("vout", "iopin")], -500, -400)
    s.heading("Enable buffer", -60, -340)
    s.pfet("i1p", 0, -240, ["onb", "en", "vin", "vin"], W=1, L=0.15, reason="minimum inverter")
    s.nfet("i1n", 0, 20, ["onb", "en", "vss", "vss"], W=0.5, L=0.15, reason="minimum inverter")
    s.pfet("i2p", 260, -240, ["on", "onb", "vin", "vin"], W=1, L=0.15, reason="minimum inverter")
    s.nfet("i2n", 260, 20, ["on", "onb", "vss", "vss"], W=0.5, L=0.15, reason="minimum inverter")
    s.heading("Off-state clamps", 500, -340)
    s.pfet("pu", 560, -240, ["gate", "on", "vin", "vin"], W=2, L=0.5,
           reason="holds pass device off")
    s.nfet("pd", 560, 20, ["vout", "onb", "vss", "vss"], W=2, L=0.5,
           reason="empties 100 pF in a few us")
    s.heading("Wire loads", 800, -340)
    s.wire_load("on", "vss", "2f", 840, -240)
    s.wire_load("onb", "vss", "2f", 980, -240)
    s.write()
    symbol("ldo_enable", title, [("vin", "inout", "top"), ("vss", "inout", "bottom"),
                                 ("en", "in", "left"), ("on", "out", "right"),
                                 ("onb", "out", "right"), ("gate", "inout", "right"),
                                 ("vout", "inout", "right")])


# ----------------------------------------------------------------------
# ldo_bias
# ----------------------------------------------------------------------
def ldo_bias():
    title = "Beta-multiplier bias with start-up and slew boost"
    s = Sheet("ldo_bias", title)
    s.ports([("vin", "iopin"), ("vss", "iopin"), ("on", "ipin"), ("onb", "ipin"),
             ("vout", "ipin"), ("vbn", "opin")], -500, -500)

    s.heading("Beta multiplier, K = 4", -60, -440)
    s.pfet("mp1", 0, -340, ["vbn", "vbp", "vin", "vin"], W=4, L=8, reason="1:1 mirror")
    s.pfet("mp2", 260, -340, ["vbp", "vbp", "vin", "vin"], W=4, L=8, reason="mirror diode")
    s.nfet("mn1", 0, -80, ["vbn", "vbn", "vss", "vss"], W=4, L=8, reason="unit diode")
    for index, suffix in enumerate("abcd"):
        s.nfet(f"mn2{suffix}", 260 * (index + 1), -80, ["vbp", "vbn", "ns", "vss"], W=4, L=8,
               reason="K = 4, one unit of four")
    nets = ["ns", "r1", "r2", "r3", "vss"]
    for index in range(4):
        s.res(f"r{index + 1}", 260 * (index + 1), 180, nets[index], nets[index + 1], "vss",
              reason="100 kOhm in four units" if index == 0 else "25 kOhm unit")

    s.heading("Power down", 1260, -440)
    s.pfet("pdp", 1320, -340, ["vbp", "on", "vin", "vin"], W=1, L=0.5,
           reason="vbp to vin when off")
    s.nfet("pdn", 1320, -80, ["vbn", "onb", "vss", "vss"], W=1, L=0.5,
           reason="vbn to ground when off")

    s.heading("Start-up", 1580, -440)
    s.pfet("su_pu", 1640, -340, ["x", "vout", "vin", "vin"], W=0.42, L=10,
           reason="weak pull-up, pA\nonce vout regulates")
    s.nfet("su_pd", 1640, -80, ["x", "vbn", "vss", "vss"], W=4, L=8,
           reason="copies the reference\nwins once it runs")
    s.nfet("su_st", 1900, -80, ["vbp", "x", "sx", "vss"], W=0.42, L=4,
           reason="long to limit kick")
    s.nfet("su_en", 1900, 180, ["sx", "on", "vss", "vss"], W=0.42, L=0.5,
           reason="no start-up when off")

    s.heading("Slew boost", 2160, -440)
    s.pfet("b_sw", 2220, -340, ["nb", "vout", "vin", "vin"], W=0.42, L=2,
           reason="off within 0.9 V of vin")
    s.pfet("b_mir", 2220, -80, ["vbn", "vbp", "nb", "vin"], W=8, L=8,
           reason="twice mp1, cannot\nstart the loop alone")

    s.heading("Wire loads", 2460, -440)
    s.wire_load("vbn", "vss", "5f", 2500, -340)
    s.wire_load("vbp", "vss", "5f", 2640, -340)
    s.write()
    symbol("ldo_bias", title, [("vin", "inout", "top"), ("vss", "inout", "bottom"),
                               ("on", "in", "left"), ("onb", "in", "left"),
                               ("vout", "in", "left"), ("vbn", "out", "right")])


for build in (ldo_enable, ldo_bias, ldo_ota, ldo_pass, ldo_cc, ldo_divider):
    build()
