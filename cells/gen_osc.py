# Oscillator schematics

from pathlib import Path

HERE = Path(__file__).resolve().parent

# device sizes, um
LOGIC_N = (0.42, 0.15)
LOGIC_N2 = (0.84, 0.15)
LOGIC_P = (1.0, 0.35)
BIAS_UNIT = (1.0, 2.0)
CASCODE = (2.0, 0.5)
TRICKLE = (0.42, 16.0)
RAMP_CAP = (22.2, 22.1)
TIMING_CAP = (2.0, 2.0)

# reasons shared by many devices
WHY_N = "logic nfet"
WHY_N2 = "logic nfet in a stack, twice the width"
WHY_P = "logic pfet, L 0.35 keeps its leakage near 3 pA at ff 70 C (L 0.15 leaks 2 to 30 nA)"
WHY_UNIT = "bias unit, long L for output resistance"

PIN_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "io": "devices/iopin.sym"}

GENERATED = "Typed out by cells/gen_osc.py from its device tables"


class Sheet:
    def __init__(self, title):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.lines.append("T {%s} 0 -460 0 0 0.3 0.3 {}" % title)
        self.lines.append("T {%s} 0 -400 0 0 0.2 0.2 {}" % GENERATED)
        self.pins = 0
        self.labels = 0
        self.devices = 0

    def pin(self, net, direction):
        self.lines.append("C {%s} %d -300 0 0 {name=p%d lab=%s}" % (PIN_SYMBOLS[direction], self.pins * 140, self.pins + 1, net))
        self.pins += 1

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append("C {devices/lab_pin.sym} %d %d 0 0 {name=l%d sig_type=std_logic lab=%s}" % (x, y, self.labels, net))

    def place(self):
        x = (self.devices % 6) * 420
        y = (self.devices // 6) * 300
        self.devices += 1
        return x, y

    def note(self, x, y, text):
        self.lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (text, x - 60, y + 60))

    def fet(self, kind, name, drain, gate, source, bulk, size, why):
        x, y = self.place()
        width, length = size
        area = 0.29 * width
        perimeter = 2 * (width + 0.29)
        model = "nfet_01v8" if kind == "n" else "pfet_01v8"
        self.lines.append(
            "C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=M%s\nL=%g\nW=%g\nnf=1\nmult=1\nad=%.4g\nas=%.4g\npd=%.4g\nps=%.4g\n"
            "nrd=0\nnrs=0\nsa=0 sb=0 sd=0\nmodel=%s\nspiceprefix=X\n}"
            % (model, x, y, name, length, width, area, area, perimeter, perimeter, model))

        # put one label on each pin, the drain sits above an nfet's origin and below a pfet's
        drain_y = -30 if kind == "n" else 30
        self.label(x + 20, y + drain_y, drain)
        self.label(x - 20, y, gate)
        self.label(x + 20, y - drain_y, source)
        self.label(x + 20, y, bulk)
        self.note(x, y, why)

    def cap(self, name, top, bottom, size, why):
        x, y = self.place()
        self.lines.append("C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=C%s model=cap_mim_m3_1 W=%g L=%g MF=1 spiceprefix=X}"
                          % (x, y, name, size[0], size[1]))
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.note(x, y, why)

    def pnp(self, name, collector, base, emitter, why):
        x, y = self.place()
        self.lines.append("C {sky130_fd_pr/pnp_05v5.sym} %d %d 0 0 "
                          "{name=Q%s\nmodel=pnp_05v5_W3p40L3p40\nm=1\nspiceprefix=X\n}" % (x, y, name))
        self.label(x + 20, y + 30, collector)
        self.label(x - 20, y, base)
        self.label(x + 20, y - 30, emitter)
        self.note(x, y, why)

    def write(self, name):
        path = HERE / (name + ".sch")
        path.write_text("\n".join(self.lines) + "\n")
        print("wrote %s with %d devices" % (path.name, self.devices))


def inverter(sheet, name, out, inp, n=LOGIC_N, p=LOGIC_P, why_n=WHY_N, why_p=WHY_P):
    sheet.fet("p", name + "p", out, inp, "VDDA", "VDDA", p, why_p)
    sheet.fet("n", name + "n", out, inp, "VSSA", "VSSA", n, why_n)


def pnp_ref():
    sheet = Sheet("Trip reference pnp")
    sheet.pin("veb", "io")
    sheet.pin("VSSA", "io")
    sheet.pnp("1", "VSSA", "VSSA", "veb", "kit pnp_05v5 W3p40L3p40, V_EB 0.672, 0.616 and 0.523 V at 0, 27 and 70 C at 100 nA")
    sheet.write("pnp_ref")


def ramp():
    sheet = Sheet("Ramp, reset switch and one-shot")
    for net, direction in (("VDDA", "io"), ("VSSA", "io"), ("en", "in"), ("osc_en", "in"), ("ramp", "io"),
                           ("ishot", "io"), ("trip", "in"), ("shot_gate", "out")):
        sheet.pin(net, direction)

    # ramp and reset switch
    sheet.cap("1", "ramp", "VSSA", RAMP_CAP, "1.00 pF, with the core tap and the wiring about 1.04 pF, so the tt period is 7.9 us at word 15, 83 nA")
    sheet.fet("n", "sw", "ramp", "rst", "VSSA", "VSSA", (2.0, 0.15),
              "R_on C near 0.5 ns at ss 0 C 1.62 V, so the 36 ns reset there spans some 70 time constants")
    sheet.fet("n", "dum", "ramp", "rstb", "ramp", "VSSA", (1.0, 0.15), "half-width dummy takes back the switch's channel charge")
    inverter(sheet, "rb", "rstb", "rst")

    # cascoded ishot mirror
    sheet.fet("n", "cd", "ishot", "ishot", "shot_gate", "VSSA", (8.0, 0.15),
              "cascode diode, wide and short to keep ishot below 1.2 V for the tap at ss 0 C 1.62 V")
    sheet.fet("n", "bias", "shot_gate", "shot_gate", "VSSA", "VSSA", BIAS_UNIT, "ishot diode, " + WHY_UNIT)
    inverter(sheet, "en", "enb", "en")
    sheet.fet("n", "off", "ishot", "enb", "VSSA", "VSSA", LOGIC_N, "holds the bias off while en is low")
    sheet.fet("n", "offb", "shot_gate", "enb", "VSSA", "VSSA", LOGIC_N, "holds the mirror gates at VSSA while en is low")

    # timing node discharged by four ishot units while trip is high
    sheet.fet("p", "pre", "tnode", "trip", "VDDA", "VDDA", (0.42, 0.35),
              "precharges the timing node while trip is low, narrow so its gate kicks the node little")
    sheet.fet("n", "cas", "tnode", "ishot", "cascode_source", "VSSA", CASCODE,
              "cascode, without it the unit current rises 5 % from 1.62 to 1.98 V and the width falls 9 ns/V")
    sheet.fet("n", "bleed", "cascode_source", "shot_gate", "VSSA", "VSSA", TRICKLE,
              "10 nA keeps the cascode source one V_GS below ishot between pulses, whatever VDDA is")
    sheet.fet("n", "dis", "cascode_source", "trip", "unit_drain", "VSSA", LOGIC_N,
              "switches under the cascode, narrow so its gate kicks the cascode source little")
    sheet.cap("3", "cascode_source", "VSSA", (3.0, 3.0), "18 fF holds the cascode source when the switch closes onto the unit drains")
    for unit in (1, 2, 3, 4):
        sheet.fet("n", "src%d" % unit, "unit_drain", "shot_gate", "VSSA", "VSSA", BIAS_UNIT,
                  "four ishot units discharge the timing node at 400 nA" if unit == 1 else WHY_UNIT)
    sheet.cap("2", "tnode", "VSSA", TIMING_CAP, "8 fF plus the det gate, width C V_SG / 400 nA")
    sheet.fet("p", "det", "det", "tnode", "VDDA", "VDDA", (1.0, 0.5),
              "fires one V_SG below VDDA, so the width does not follow the supply")
    sheet.fet("n", "load", "det", "shot_gate", "VSSA", "VSSA", BIAS_UNIT, "100 nA detector load, " + WHY_UNIT)
    inverter(sheet, "tb", "tripb", "trip")
    sheet.fet("n", "dres", "det", "tripb", "VSSA", "VSSA", LOGIC_N,
              "clears det once trip falls, so detb sees no slow edge, and holds it low while en is low")
    inverter(sheet, "db", "detb", "det", n=(1.0, 0.15), p=(0.42, 0.35),
             why_n="strong pull-down puts the threshold near 0.5 V at every supply", why_p="weak pull-up")

    # reset while trip is high and the timer runs, or while en or osc_en is low
    sheet.fet("p", "xp1", "pulse_n", "trip", "VDDA", "VDDA", LOGIC_P, WHY_P)
    sheet.fet("p", "xp2", "pulse_n", "detb", "VDDA", "VDDA", LOGIC_P, WHY_P)
    sheet.fet("n", "xn1", "pulse_n", "trip", "pulse_s", "VSSA", LOGIC_N2, WHY_N2)
    sheet.fet("n", "xn2", "pulse_s", "detb", "VSSA", "VSSA", LOGIC_N2, WHY_N2)
    sheet.fet("p", "r1", "rst", "pulse_n", "VDDA", "VDDA", LOGIC_P, WHY_P)
    sheet.fet("p", "r2", "rst", "en", "VDDA", "VDDA", LOGIC_P, WHY_P)
    sheet.fet("p", "r3", "rst", "osc_en", "VDDA", "VDDA", LOGIC_P, WHY_P)
    sheet.fet("n", "r4", "rst", "pulse_n", "rs1", "VSSA", LOGIC_N2, WHY_N2)
    sheet.fet("n", "r5", "rs1", "en", "rs2", "VSSA", LOGIC_N2, WHY_N2)
    sheet.fet("n", "r6", "rs2", "osc_en", "VSSA", "VSSA", LOGIC_N2, WHY_N2)
    sheet.write("ramp")


def comparator():
    sheet = Sheet("Ramp comparator")
    for net, direction in (("VDDA", "io"), ("VSSA", "io"), ("en", "in"), ("ramp", "in"), ("veb", "in"),
                           ("icomp", "io"), ("trip", "out")):
        sheet.pin(net, direction)

    # bias and power-down
    sheet.fet("n", "bias", "icomp", "icomp", "VSSA", "VSSA", BIAS_UNIT, "icomp diode, the unit of every nfet mirror here")
    sheet.fet("n", "off", "icomp", "enb", "VSSA", "VSSA", LOGIC_N, "holds the bias off while en is low")
    inverter(sheet, "en", "enb", "en")

    # first stage
    sheet.fet("n", "t1", "tail", "icomp", "VSSA", "VSSA", BIAS_UNIT, "tail, three units for 300 nA")
    sheet.fet("n", "t2", "tail", "icomp", "VSSA", "VSSA", BIAS_UNIT, WHY_UNIT)
    sheet.fet("n", "t3", "tail", "icomp", "VSSA", "VSSA", BIAS_UNIT, WHY_UNIT)
    sheet.fet("n", "ina", "a", "veb", "tail", "VSSA", (4.0, 0.5),
              "weak inversion pair, low V_GS keeps the tail in saturation at 0.52 V inputs")
    sheet.fet("n", "inb", "out1", "ramp", "tail", "VSSA", (4.0, 0.5), "matches ina")
    sheet.fet("p", "la", "a", "a", "VDDA", "VDDA", (1.0, 0.5), "mirror load, out1 rests at VDDA")
    sheet.fet("p", "lb", "out1", "a", "VDDA", "VDDA", (1.0, 0.5), "matches la")
    sheet.fet("p", "hold", "out1", "en", "VDDA", "VDDA", (1.0, 0.5), "parks out1 at VDDA while en is low, L 0.5 for low leakage")

    # second stage and output
    sheet.fet("p", "gain", "out2", "out1", "VDDA", "VDDA", (1.0, 0.5),
              "same size as la, so out1 swings one V_SG whatever VDDA is")
    sheet.fet("n", "sink", "out2", "icomp", "VSSA", "VSSA", BIAS_UNIT, "100 nA second-stage load, on only after a trip")
    sheet.fet("n", "clr", "out2", "enb", "VSSA", "VSSA", LOGIC_N, "holds out2 low while en is low")
    inverter(sheet, "i1", "o3", "out2", n=(0.42, 1.0), p=(0.42, 4.0),
             why_n="long L limits crossover current on the slow out2 edge",
             why_p="longer L holds trip high well past the reset pulse")
    inverter(sheet, "i2", "trip", "o3")
    sheet.write("comparator")


def keeper(sheet, name, node, inverse):
    sheet.fet("p", name + "ps", name + "a", "keep_gate", "VDDA", "VDDA", BIAS_UNIT, "starves the keeper to 10 nA")
    sheet.fet("p", name + "pk", node, inverse, name + "a", "VDDA", LOGIC_P, WHY_P)
    sheet.fet("n", name + "nk", node, inverse, name + "b", "VSSA", LOGIC_N, WHY_N)
    sheet.fet("n", name + "ns", name + "b", "shot_gate", "VSSA", "VSSA", TRICKLE, "starves the keeper to 10 nA")


def toggle():
    sheet = Sheet("Toggle flip-flop")
    for net, direction in (("VDDA", "io"), ("VSSA", "io"), ("en", "in"), ("trip", "in"), ("shot_gate", "io"),
                           ("osc", "out")):
        sheet.pin(net, direction)

    # keeper bias, off with the ishot tap while en is low
    sheet.fet("n", "kb", "keep_gate", "shot_gate", "VSSA", "VSSA", TRICKLE,
              "10 nA keeper bias, L 16 because the L 20 bin fails its model check at ss")
    sheet.fet("p", "kd", "keep_gate", "keep_gate", "VDDA", "VDDA", BIAS_UNIT, "keeper bias diode")

    # clock gated by en
    sheet.fet("p", "c1p", "ckn", "trip", "VDDA", "VDDA", LOGIC_P, WHY_P)
    sheet.fet("p", "c2p", "ckn", "en", "VDDA", "VDDA", LOGIC_P, WHY_P)
    sheet.fet("n", "c1n", "ckn", "trip", "cs", "VSSA", LOGIC_N2, WHY_N2)
    sheet.fet("n", "c2n", "cs", "en", "VSSA", "VSSA", LOGIC_N2, WHY_N2)
    inverter(sheet, "ck", "ck", "ckn")
    inverter(sheet, "enb", "enb", "en")

    # non-overlapping phases, each waits for the other's inverted copy
    for phase, clock, other in (("p1", "ck", "p2x"), ("p2", "ckn", "p1x")):
        sheet.fet("p", phase + "a", phase + "s", clock, "VDDA", "VDDA", (2.0, 0.35), "NOR pull-up in a stack, twice the width")
        sheet.fet("p", phase + "b", phase, other, phase + "s", "VDDA", (2.0, 0.35), "NOR pull-up in a stack, twice the width")
        sheet.fet("n", phase + "c", phase, clock, "VSSA", "VSSA", LOGIC_N, WHY_N)
        sheet.fet("n", phase + "d", phase, other, "VSSA", "VSSA", LOGIC_N, WHY_N)
        inverter(sheet, phase + "i", phase + "b", phase)
        inverter(sheet, phase + "j", phase + "x", phase + "b")

    # master follows qb while p1 is high
    sheet.fet("p", "m1p", "ms1", "qb", "VDDA", "VDDA", LOGIC_P, WHY_P)
    sheet.fet("p", "m2p", "m", "p1b", "ms1", "VDDA", LOGIC_P, WHY_P)
    sheet.fet("n", "m2n", "m", "p1", "ms2", "VSSA", LOGIC_N, WHY_N)
    sheet.fet("n", "m1n", "ms2", "qb", "VSSA", "VSSA", LOGIC_N, WHY_N)
    inverter(sheet, "mi", "mb", "m")
    keeper(sheet, "mk", "m", "mb")

    # slave follows the inverted master while p2 is high
    sheet.fet("p", "s1p", "ss1", "m", "VDDA", "VDDA", LOGIC_P, WHY_P)
    sheet.fet("p", "s2p", "q", "p2b", "ss1", "VDDA", LOGIC_P, WHY_P)
    sheet.fet("n", "s2n", "q", "p2", "ss2", "VSSA", LOGIC_N, WHY_N)
    sheet.fet("n", "s1n", "ss2", "m", "VSSA", "VSSA", LOGIC_N, WHY_N)
    inverter(sheet, "si", "qb", "q")
    keeper(sheet, "sk", "q", "qb")
    sheet.fet("n", "clr", "q", "enb", "VSSA", "VSSA", LOGIC_N, "clears q while en is low")

    # output
    inverter(sheet, "o", "osc", "qb")
    sheet.write("toggle")


if __name__ == "__main__":
    pnp_ref()
    ramp()
    comparator()
    toggle()
