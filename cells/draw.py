#!/usr/bin/env python3
"""Writes the five leaf cell schematics; edit the tables here, then run it on cells/."""
import sys
import textwrap

PR = "sky130_fd_pr/"
DEV = "devices/"

MOS_TEMPLATE = (
    "mult=1\n"
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
    "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
    "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
    "sa=0 sb=0 sd=0\n"
)

COL = 400   # column pitch
ROW = 260   # row pitch
NOTE_SIZE = 0.25
HEAD_SIZE = 0.4


class Sheet:
    def __init__(self):
        self.items = []    # (kind, text)
        self.labels = 0
        self.pins = 0
        self.maxx = 0

    def fmt(self, v):
        v = float(v)
        return str(int(v)) if v == int(v) else repr(v)

    # primitives
    def wire(self, x1, y1, x2, y2, net):
        self.items.append(("N", f"N {self.fmt(x1)} {self.fmt(y1)} {self.fmt(x2)} {self.fmt(y2)} {{lab={net}}}"))

    def lab(self, x, y, net, flip):
        self.labels += 1
        self.items.append(("C", f"C {{{DEV}lab_pin.sym}} {self.fmt(x)} {self.fmt(y)} 0 {flip} {{name=l{self.labels} sig_type=std_logic lab={net}}}"))

    def inst(self, sym, x, y, rot, flip, attrs, kind="C"):
        if kind == "C":
            self.maxx = max(self.maxx, x)
        self.items.append((kind, f"C {{{sym}}} {self.fmt(x)} {self.fmt(y)} {rot} {flip} {{{attrs}}}"))

    def text(self, s, x, y, size=NOTE_SIZE, props=""):
        self.items.append(("T", f"T {{{s}}} {self.fmt(x)} {self.fmt(y)} 0 0 {size} {size} {{{props}}}"))

    def note(self, s, x, y, width=38):
        lines = []
        for para in s.split("\n"):
            lines += textwrap.wrap(para, width)
        self.text("\n".join(lines), x, y)

    def heading(self, s, x, y):
        self.text(s, x, y, HEAD_SIZE, "layer=4")

    def pin(self, kind, net, x, y):
        """kind: ipin, opin, iopin. Left edge pins face right, right edge pins face left."""
        self.pins += 1
        flip = 1 if kind == "iopin" and x < 0 else 0
        if kind == "iopin" and x >= 0:
            flip = 0
        self.inst(DEV + kind + ".sym", x, y, 0, flip, f"name=p{self.pins} lab={net}", "P")

    # terminal helpers
    def up(self, x, y, net):
        self.wire(x, y, x, y - 20, net)
        self.lab(x, y - 20, net, 1)

    def down(self, x, y, net):
        self.wire(x, y, x, y + 20, net)
        self.lab(x, y + 20, net, 1)

    def left(self, x, y, net):
        self.wire(x, y, x - 20, y, net)
        self.lab(x - 20, y, net, 0)

    def body(self, x, y, net):
        self.wire(x, y, x + 100, y, net)
        self.lab(x + 100, y, net, 1)

    # devices
    def mos(self, kind, name, x, y, d, g, s, b, W, L, nf, note=None):
        model = "nfet_01v8" if kind == "n" else "pfet_01v8"
        attrs = (f"name={name}\nW={W}\nL={L}\nnf={nf}\n" + MOS_TEMPLATE +
                 f"model={model}\nspiceprefix=X\n")
        self.inst(PR + model + ".sym", x, y, 0, 0, attrs)
        top, bot = (d, s) if kind == "n" else (s, d)
        self.up(x + 20, y - 30, top)
        self.down(x + 20, y + 30, bot)
        self.left(x - 20, y, g)
        self.body(x + 20, y, b)
        if note:
            self.note(note, x - 60, y + 75)

    def _two_term(self, x, y, top, bot, mirror):
        self.up(x, y - 30, top)
        self.down(x, y + 30, bot)
        return (2, 1) if mirror else (0, 0)

    def mim(self, name, x, y, top, bot, W, L, MF, note=None):
        # c0 is the top pin
        self.inst(PR + "cap_mim_m3_1.sym", x, y, 0, 0,
                  f"name={name} model=cap_mim_m3_1 W={W} L={L} MF={MF} spiceprefix=X")
        self._two_term(x, y, top, bot, False)
        if note:
            self.note(note, x - 60, y + 75)

    def res(self, model, name, x, y, m_net, p_net, b_net, L, W=None, note=None):
        """Kit poly resistor. Pin order in the netlist is M P (B). M sits at the
        bottom of the symbol; mirror vertically when M should be drawn on top."""
        mirror = False
        top, bot = p_net, m_net
        if m_net in ("VDD",) or p_net == "VSS":
            mirror = True
            top, bot = m_net, p_net
        rot, flip = (2, 1) if mirror else (0, 0)
        if model == "res_generic_po":
            attrs = f"name={name}\nW={W}\nL={L}\nmodel={model}\nspiceprefix=X\nmult=1"
        else:
            attrs = f"name={name}\nL={L}\nmodel={model}\nspiceprefix=X\nmult=1"
        self.inst(PR + model + ".sym", x, y, rot, flip, attrs)
        self.up(x, y - 30, top)
        self.down(x, y + 30, bot)
        if b_net is not None:
            self.left(x - 20, y, b_net)
        if note:
            self.note(note, x - 60, y + 75)

    def capa(self, net, value, x, y):
        self.inst(DEV + "capa.sym", x, y, 0, 0, f"name=CW_{net}\nm=1\nvalue={value}")
        self.up(x, y - 30, net)
        self.down(x, y + 30, "VSS")
        self.note("wire estimate", x - 60, y + 75)

    def write(self, path):
        out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        # xschem writes text, wires, then instances; keep that order
        for kind in ("T", "N", "P", "C"):
            out += [t for k, t in self.items if k == kind]
        with open(path, "w") as f:
            f.write("\n".join(out) + "\n")


def pins(sh, order, sides, x_left, x_right, y0, pitch=40):
    x_right = sh.maxx + 340
    yl = yr = y0
    for kind, net in order:
        if sides[net] == "L":
            sh.pin(kind, net, x_left, yl)
            yl += pitch
        else:
            sh.pin(kind, net, x_right, yr)
            yr += pitch


def cx(c):
    return c * COL


def ry(r):
    return r * ROW


# ---------------------------------------------------------------- lna_input
def lna_input():
    sh = Sheet()

    sh.heading("DC BLOCK AND GATE FEED", cx(0) - 80, ry(0) - 150)
    sh.mim("CDC", cx(0), ry(0), "IN", "G", 30, 30, 2,
           "2 x 30 x 30 um, 3.6 pF DC block. About 18 ohm at 2.44 GHz, taken up in Lg")
    sh.res("res_high_po_0p35", "RB1", cx(0), ry(1), "VB1", "G", "VSS", 10,
           note="About 10 kohm gate feed from VB1, costs less than 0.1 dB of NF")

    sh.heading("INPUT DEVICE", cx(1) - 80, ry(0) - 150)
    sh.mos("n", "M1", cx(1), ry(0), "N1", "G", "SRC", "VSS", 180, 0.15, 36,
           "About 43 mS at 4.2 mA (gm/Id near 10), Cgs about 0.14 pF")
    sh.mim("CEX", cx(1), ry(1), "G", "SRC", 15, 15, 1,
           "15 x 15 um, 0.45 pF. Cgs + Cex near 0.6 pF sets the noise and input match at the power budget")

    sh.heading("CASCODE", cx(2) - 80, ry(0) - 150)
    sh.mos("n", "M2", cx(2), ry(0), "X", "VDD", "N1", "VSS", 180, 0.15, 36,
           "Same size as M1. Gate on VDD, which is the bypassed RF ground")

    sh.heading("WIRE ESTIMATES", cx(3) - 80, ry(0) - 150)
    for i, (net, v) in enumerate([("G", "5f"), ("N1", "5f"), ("X", "10f")]):
        sh.capa(net, v, cx(3) + (i % 2) * 200, ry(i // 2))
    pins(sh, [("ipin", "IN"), ("iopin", "SRC"), ("opin", "X"), ("ipin", "VB1"),
              ("iopin", "VDD"), ("iopin", "VSS")],
         {"IN": "L", "SRC": "R", "X": "R", "VB1": "L", "VDD": "L", "VSS": "L"},
         cx(0) - 260, cx(3) + 240, ry(0) - 60)
    return sh


# ---------------------------------------------------------------- notch_core
def notch_core():
    sh = Sheet()
    order = [("iopin", "G"), ("ipin", "IQ"), ("iopin", "VDD"), ("iopin", "VSS"),
             ("ipin", "F0"), ("ipin", "F1"), ("ipin", "F2"),
             ("ipin", "Q0"), ("ipin", "Q1"), ("ipin", "Q2"), ("ipin", "Q3")]
    sides = {n: "L" for _, n in order}
    sides["G"] = "R"

    # top band
    sh.heading("FOLLOWER", cx(0) - 80, ry(0) - 150)
    sh.mos("n", "MF", cx(0), ry(0), "VDD", "G", "S", "VSS", 60, 0.15, 12,
           "Source follower, drain on VDD. gm_f about 4 to 11 mS over the Q codes. "
           "Its negative resistance gm_f*Lf/(C1+C2) cancels the loss of Lf")
    sh.mim("C1", cx(0), ry(1), "G", "S", 30, 24, 3, "3 x 30 x 24 um, 4.3 pF gate to source")
    sh.mim("C2", cx(0), ry(2), "S", "VSS", 29, 29, 2,
           "2 x 29 x 29 um, 3.4 pF. Fixed part of the source capacitance")

    sh.heading("F BANK", cx(1) - 80, ry(0) - 150)
    bank = [(13.5, 60, 4, "0.36 pF LSB, about 2.9% of notch frequency per step"),
            (19, 120, 8, "0.72 pF"), (27, 240, 16, "1.46 pF")]
    for k, (side, w, nf, txt) in enumerate(bank):
        sh.mim(f"CB{k}", cx(1 + k), ry(0), "S", f"NB{k}", side, side, 1, f"{side} x {side} um, " + txt)
        ron = "Ron of a few ohm against 60 to 300 ohm of cap reactance" if k == 0 else "Ron scaled with the cap"
        sh.mos("n", f"MSW{k}", cx(1 + k), ry(1), f"NB{k}", f"F{k}", "VSS", "VSS", w, 0.15, nf,
               f"{w} um switch. {ron}")

    sh.heading("F INVERTERS", cx(4) - 80, ry(0) - 150)
    for k in range(3):
        sh.mos("p", f"MIP{k}", cx(4 + k), ry(0), f"FB{k}", f"F{k}", "VDD", "VDD", 1, 0.15, 1)
        sh.mos("n", f"MIN{k}", cx(4 + k), ry(1), f"FB{k}", f"F{k}", "VSS", "VSS", 0.5, 0.15, 1,
               f"FB{k} = not F{k}, drives reference leg {k}")

    sh.heading("WIRE ESTIMATES", cx(7) - 80, ry(0) - 150)
    sh.capa("G", "10f", cx(7), ry(0))
    sh.capa("S", "15f", cx(7) + 200, ry(0))

    # bottom band
    b = 3.4
    sh.heading("DAC REFERENCE", cx(0) - 80, ry(b) - 150)
    sh.mos("n", "MR0", cx(0), ry(b), "IQ", "IQ", "VSS", "VSS", 14, 0.5, 14,
           "14 units of W=1 L=0.5 take IQ")
    sh.note("Each F bit that is set turns off its leg and shrinks the reference as C2 grows. "
            "The DAC current and R_neg then stay flat over the F codes", cx(0) - 60, ry(b + 1) - 40)
    units = [1, 2, 4]
    for k in range(3):
        sh.mos("n", f"MRS{k}", cx(1 + k), ry(b), f"NR{k}", f"FB{k}", "IQ", "VSS", 1, 0.15, 1,
               f"Leg switch, on while F{k} is low")
        sh.mos("n", f"MRL{k}", cx(1 + k), ry(b + 1), f"NR{k}", "IQ", "VSS", "VSS", units[k], 0.5, units[k],
               f"{units[k]} unit{'s' if units[k] > 1 else ''} added to the reference")

    sh.heading("BASE CURRENT", cx(4) - 80, ry(b) - 150)
    sh.mos("n", "MDB", cx(4), ry(b), "S", "IQ", "VSS", "VSS", 68, 0.5, 68,
           "68 units, about 0.2 mA at code 0 so MF stays biased")

    sh.heading("Q DAC", cx(5) - 80, ry(b) - 150)
    qdac = [(12.5, 2, 25), (25, 5, 50), (50, 10, 100), (100, 20, 200)]
    for k, (ws, nfs, u) in enumerate(qdac):
        sh.mos("n", f"MQS{k}", cx(5 + k), ry(b), "S", f"Q{k}", f"NQ{k}", "VSS", ws, 0.15, nfs,
               f"Series switch for Q{k}")
        lsb = ", about 73 uA per LSB" if k == 0 else ""
        sh.mos("n", f"MQ{k}", cx(5 + k), ry(b + 1), f"NQ{k}", "IQ", "VSS", "VSS", u, 0.5, u,
               f"{u} units{lsb}")
    pins(sh, order, sides, cx(0) - 260, cx(8) + 240, ry(0) - 60)
    return sh


# ---------------------------------------------------------------- lna_output
def lna_output():
    sh = Sheet()
    order = [("ipin", "IN"), ("iopin", "D2"), ("opin", "OUT"), ("ipin", "VB2"),
             ("iopin", "VDD"), ("iopin", "VSS")]
    sides = {"IN": "L", "D2": "R", "OUT": "R", "VB2": "L", "VDD": "L", "VSS": "L"}

    sh.heading("X LOAD", cx(0) - 80, ry(0) - 150)
    sh.res("res_high_po_5p73", "RX", cx(0), ry(0), "IN", "VDD", "VSS", 2,
           note="About 190 ohm on X. Holds the port to X gain near +16 dB and bounds the swing into stage 2")
    sh.mim("CX", cx(0), ry(1), "IN", "VSS", 30, 30, 1,
           "30 x 30 um, 1.8 pF. Resonates X at 2.44 GHz with Ld1 and the inductive notch branch")

    sh.heading("COUPLING AND GATE FEED", cx(1) - 80, ry(0) - 150)
    sh.mim("CC", cx(1), ry(0), "IN", "G3", 25, 25, 1,
           "25 x 25 um, 1.25 pF into M3, small loss against Cgs3")
    sh.res("res_high_po_0p35", "RB2", cx(1), ry(1), "VB2", "G3", "VSS", 10,
           note="Gate feed from VB2, same as RB1")

    sh.heading("GAIN DEVICE", cx(2) - 80, ry(0) - 150)
    sh.mos("n", "M3", cx(2), ry(0), "N3", "G3", "S3", "VSS", 130, 0.15, 26,
           "2.5 mA, gm about 28 mS")
    sh.res("res_generic_po", "R3", cx(2), ry(1), "S3", "VSS", None, 2.8, W=5,
           note="About 27 ohm of degeneration for the stage 2 1 dB point")

    sh.heading("CASCODE", cx(3) - 80, ry(0) - 150)
    sh.mos("n", "M4", cx(3), ry(0), "D2", "VDD", "N3", "VSS", 130, 0.15, 26, "Same size as M3")

    sh.heading("OUTPUT MATCH", cx(4) - 80, ry(0) - 150)
    sh.mim("CO", cx(4), ry(0), "D2", "OUT", 14, 14, 1,
           "14 x 14 um, 0.39 pF. Series arm of the L match from D2 (Ld2 shunt) to 50 ohm")

    sh.heading("WIRE ESTIMATES", cx(5) - 80, ry(0) - 150)
    for i, (net, v) in enumerate([("IN", "10f"), ("G3", "5f"), ("N3", "5f"), ("D2", "10f"), ("OUT", "5f")]):
        sh.capa(net, v, cx(5) + (i % 2) * 200, ry(i // 2))
    pins(sh, order, sides, cx(0) - 260, cx(6) + 240, ry(0) - 60)
    return sh


# ---------------------------------------------------------------- bias_gm
def bias_gm():
    sh = Sheet()
    order = [("opin", "VB1"), ("opin", "VB2"), ("opin", "IQ"), ("iopin", "VDD"), ("iopin", "VSS")]
    sides = {"VB1": "R", "VB2": "R", "IQ": "R", "VDD": "L", "VSS": "L"}

    sh.heading("CONSTANT-GM CORE", cx(0) - 80, ry(0) - 150)
    sh.mos("p", "MP1", cx(0), ry(0), "VN", "VP", "VDD", "VDD", 32, 4, 8, "Core mirror")
    sh.mos("p", "MP2", cx(1), ry(0), "VP", "VP", "VDD", "VDD", 32, 4, 8, "Core mirror")
    sh.mos("n", "MN1", cx(0), ry(1), "VN", "VN", "VSS", "VSS", 16, 4, 4,
           "About 30 uA per branch")
    for k in range(4):
        sh.mos("n", f"MN2_{k}", cx(1 + k), ry(1), "VP", "VN", "NS", "VSS", 16, 4, 4,
               "K = 4 as repeated units of MN1" if k == 0 else None)
    sh.res("res_high_po_1p41", "RCORE", cx(1), ry(2), "NS", "VSS", "VSS", 14,
           note="Sets the core gm")

    sh.heading("START-UP", cx(5) - 80, ry(0) - 150)
    sh.mos("p", "MS1A", cx(5), ry(0), "NSU", "VSS", "VDD", "VDD", 0.42, 8, 1,
           "Two long weak PMOS in series pull SU up")
    sh.mos("p", "MS1B", cx(5), ry(1), "SU", "VSS", "NSU", "VDD", 0.42, 8, 1)
    sh.mos("n", "MS2", cx(6), ry(1), "SU", "VN", "VSS", "VSS", 2, 0.5, 1,
           "Drops SU once VN is up and the core runs")
    sh.mos("n", "MS3", cx(6), ry(2), "VP", "SU", "VSS", "VSS", 1, 0.5, 1,
           "Pulls VP down while VN is low")

    sh.heading("CORE GATE CAPS", cx(7) - 80, ry(0) - 150)
    sh.mos("p", "MCP", cx(7), ry(0), "VDD", "VP", "VDD", "VDD", 20, 4, 4,
           "Keep the core gates quiet")
    sh.mos("n", "MCN", cx(7), ry(1), "VSS", "VN", "VSS", "VSS", 20, 4, 4,
           "A core without start-up stays off with these caps")

    sh.heading("VB1 REPLICA", cx(8) - 80, ry(0) - 150)
    sh.mos("p", "MP3", cx(8), ry(0), "VB1", "VP", "VDD", "VDD", 56, 4, 14,
           "1.75 times the core branch current, 4.2 mA in M1")
    sh.mos("n", "MR1", cx(8), ry(1), "VB1", "VB1", "VSS", "VSS", 2.5, 0.15, 1,
           "Diode replica of M1, W 2.5 of 180 at the same L")

    sh.heading("VB2 REPLICA", cx(9) - 80, ry(0) - 150)
    sh.mos("p", "MP4", cx(9), ry(0), "VB2", "VP", "VDD", "VDD", 48, 4, 12)
    sh.mos("n", "MR2", cx(9), ry(1), "VB2", "VB2", "NR2", "VSS", 2.6, 0.15, 1,
           "Diode replica of M3 at 1/50 of its width")
    sh.res("res_generic_po", "RR2", cx(9), ry(2), "NR2", "VSS", None, 28, W=1,
           note="R3 scaled up by 50")

    sh.heading("IQ OUTPUT", cx(10) - 80, ry(0) - 150)
    sh.mos("p", "MP5", cx(10), ry(0), "IQ", "VP", "VDD", "VDD", 64, 4, 16,
           "About 60 uA into the notch DAC reference")

    sh.heading("WIRE ESTIMATES", cx(11) - 80, ry(0) - 150)
    for i, (net, v) in enumerate([("VP", "5f"), ("VN", "5f"), ("VB1", "20f"), ("VB2", "20f"), ("IQ", "20f")]):
        sh.capa(net, v, cx(11) + (i % 2) * 200, ry(i // 2))
    pins(sh, order, sides, cx(0) - 260, cx(13) + 240, ry(0) - 60)
    return sh


# ---------------------------------------------------------------- decap
def decap():
    sh = Sheet()

    sh.heading("BYPASS", cx(0) - 80, ry(0) - 150)
    sh.mim("CBYP", cx(0), ry(0), "VDD", "VSS", 30, 30, 36,
           "36 x 30 x 30 um, about 65 pF, undamped. Under 1 ohm at 2.44 GHz for the coil returns and cascode gates")

    sh.heading("SNUBBER", cx(1) - 80, ry(0) - 150)
    sh.res("res_generic_po", "RSN", cx(1), ry(0), "VDD", "NSN", None, 0.8, W=10,
           note="About 4 ohm in series with the MOS caps")
    for k in range(4):
        sh.mos("n", f"MCSN{k}", cx(1 + k), ry(1), "VSS", "NSN", "VSS", "VSS", 1000, 8, 200,
               "4 x W=1000 L=8, about 250 pF of gate. Damps the 1 nH bond wire resonance near 0.6 GHz"
               if k == 0 else None)
    pins(sh, [("iopin", "VDD"), ("iopin", "VSS")], {"VDD": "L", "VSS": "L"},
         cx(0) - 260, 0, ry(0) - 60)
    return sh


CELLS = {"lna_input": lna_input, "notch_core": notch_core, "lna_output": lna_output,
         "bias_gm": bias_gm, "decap": decap}

if __name__ == "__main__":
    outdir = sys.argv[1]
    for name in sys.argv[2:] or CELLS:
        sheet = CELLS[name]()
        sheet.text("Written by cells/draw.py, do not edit by hand", -600, -700, HEAD_SIZE)
        sheet.write(f"{outdir}/{name}.sch")
