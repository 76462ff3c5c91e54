# Reference schematics

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from girth import sizing  # noqa: E402

HERE = Path(__file__).resolve().parent

# unit devices, um
NFET_UNIT = (sizing.UNIT_WIDTH, sizing.UNIT_LENGTH)
CORE_UNIT = (8.0, 20.0)
CORE_FINGERS = 2
CORE_CAP = (38.0, 39.5)
NMIRROR_UNIT = (1.5, 10.0)
TRIM_SEGMENT = (0.45, 19.0)
TRIM_SEGMENTS = 8
CASCODE = (4.0, 1.0)
CASCODE_BIAS = (0.42, 15.0)
CASCODE_BIAS_SERIES = 4
SINK_CASCODE = (16.0, 4.0)
SWITCH_P = (1.0, 0.5)
INVERTER_N = (0.5, 0.5)
STARTUP_SENSE = (1.0, 5.0)
STARTUP_SENSE_SERIES = 2
FLOOR_SEGMENTS = 8
FLOOR_DIODE_UNITS = 3
FLOOR_PULL_UNITS = 16
FLOOR_GATE = (0.42, 1.0)
FLOOR_SWITCH = (0.42, 0.5)
KICK_LIMIT = (20.0, 1.0)
DEAD_SENSE = (1.0, 1.0)
NOR_PULLUP = (0.42, 1.0)
NBIAS_CLEAR = (0.42, 4.0)
NOR_PULLDOWN = (0.42, 16.0)
START_CAP = 10

# counts on the bias line
K0 = 32
FIXED_SEGMENTS = 4
TRIM_BITS = 5
SENSE_CHAINS = 12
BIAS_DIODE_SEGMENTS = 23
TAP_SEGMENTS = 8
NMIRROR_DIODE_UNITS = 4
BIAS_SINK_UNITS = 12
CASCODE_SINK_UNITS = 1

PIN_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.count = {"M": 0, "l": 0, "p": 0}

    def label(self, x, y, net):
        self.count["l"] += 1
        self.lines.append("C {devices/lab_pin.sym} %g %g 0 0 {name=l%d lab=%s}" % (x, y, self.count["l"], net))

    def pin(self, x, y, net, direction):
        self.count["p"] += 1
        self.lines.append("C {%s} %g %g 0 0 {name=p%d lab=%s}" % (PIN_SYMBOLS[direction], x, y, self.count["p"], net))

    def note(self, x, y, text):
        self.lines.append("T {%s} %g %g 0 0 0.2 0.2 {}" % (text, x, y))

    def fet(self, kind, x, y, size, drain, gate, source, bulk, name=None, flavour="", fingers=1):
        self.count["M"] += 1
        name = name or "M%d" % self.count["M"]
        width, length = size

        # fingers share their inner diffusions, so each side keeps about half of them
        finger = width / fingers
        strips = (fingers + 1) // 2 if fingers > 1 else 1
        area = 0.29 * finger * strips
        perimeter = 2 * (finger + 0.29) * strips
        self.lines.append(
            "C {sky130_fd_pr/%s_01v8%s.sym} %g %g 0 0 {name=%s W=%g L=%g nf=%d mult=1 ad=%.4g as=%.4g pd=%.4g ps=%.4g "
            "nrd=%.4g nrs=%.4g sa=0 sb=0 sd=0 model=%s_01v8%s spiceprefix=X}"
            % (kind, flavour, x, y, name, width, length, fingers, area, area, perimeter, perimeter,
               0.29 / width, 0.29 / width, kind, flavour))

        # place one label on each pin; the drain pin is at y - 30 on an nfet and y + 30 on a pfet
        drain_y, source_y = (-30, 30) if kind == "nfet" else (30, -30)
        self.label(x + 20, y + drain_y, drain)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + source_y, source)
        self.label(x + 20, y, bulk)

    def write(self, name):
        self.note(-400, -400, "typed out by cells/gen_arrays.py, edit that script and not this file")
        path = HERE / (name + ".sch")
        path.write_text("\n".join(self.lines) + "\n")
        print("wrote %s with %d devices" % (path.name, self.count["M"]))


def scm_wi():
    sheet = Sheet()
    for x, (net, direction) in enumerate([("gate", "inout"), ("vref", "out"), ("VSSA", "inout")]):
        sheet.pin(-400, 100 * x, net, direction)

    # lower device M1, two chains of two units in triode
    result = sizing.design()
    sheet.note(0, -250, "M1: %dx%d units, S1 = S2/%d so alpha1 = %d and V_REF near %.0f mV" % (
        sizing.WI_M1_SERIES, sizing.WI_M1_PARALLEL, sizing.WI_M2_PARALLEL, result.alpha1, 1e3 * result.vref))
    for chain in range(sizing.WI_M1_PARALLEL):
        nodes = ["vref"] + ["m1_%d_%d" % (chain, k) for k in range(1, sizing.WI_M1_SERIES)] + ["VSSA"]
        for k in range(sizing.WI_M1_SERIES):
            sheet.fet("nfet", 200 * chain, 200 * k, NFET_UNIT, nodes[k], "gate", nodes[k + 1], "VSSA")

    # upper device M2 in weak inversion, i_f2 near 0.06
    sheet.note(600, -250, "M2: %d units in parallel, i_f2 = %.3f at %.0f nA" % (
        sizing.WI_M2_PARALLEL, result.if2, 1e9 * result.current))
    for k in range(sizing.WI_M2_PARALLEL):
        sheet.fet("nfet", 600 + 200 * (k % 10), 200 * (k // 10), NFET_UNIT, "gate", "gate", "vref", "VSSA")
    sheet.write("scm_wi")


def scm_mi():
    result = sizing.design()
    sheet = Sheet()
    for x, (net, direction) in enumerate([("gate", "inout"), ("vx", "out"), ("VSSA", "inout")]):
        sheet.pin(-400, 100 * x, net, direction)

    # upper device M4, saturated
    sheet.note(0, -250, "M4: %d chains of %d units, i_f4 = %.2f sets I_ref = I_SQ S4 i_f4" % (
        result.mi_parallel_m4, result.mi_series_m4, result.if4))
    for chain in range(result.mi_parallel_m4):
        nodes = ["gate"] + ["m4_%d_%d" % (chain, k) for k in range(1, result.mi_series_m4)] + ["vx"]
        for k in range(result.mi_series_m4):
            sheet.fet("nfet", 200 * chain, 200 * k, NFET_UNIT, nodes[k], "gate", nodes[k + 1], "VSSA")

    # lower device M3 in triode, alpha3 = 1 + S4/S3 = 5
    x = 200 * result.mi_parallel_m4 + 200
    sheet.note(x, -250, "M3: %d units in series, alpha3 = %d" % (result.mi_series_m3, result.alpha3))
    nodes = ["vx"] + ["m3_%d" % k for k in range(1, result.mi_series_m3)] + ["VSSA"]
    for k in range(result.mi_series_m3):
        sheet.fet("nfet", x + 200 * (k % 6), 200 * (k // 6), NFET_UNIT, nodes[k], "gate", nodes[k + 1], "VSSA")
    sheet.write("scm_mi")


def trim_stack(sheet, x, y, top, bottom, tag, segments=TRIM_SEGMENTS):
    nodes = [top] + ["%s_%d" % (tag, k) for k in range(1, segments)] + [bottom]
    for k in range(segments):
        sheet.fet("pfet", x, y + 100 * k, TRIM_SEGMENT, nodes[k + 1], "pbias", nodes[k], "VDDA")


def pmirror():
    sheet = Sheet()
    ports = [("VDDA", "inout"), ("VSSA", "inout"), ("pgate", "in"), ("wi_gate", "out"), ("mi_gate", "inout"),
             ("tail", "out"), ("nbias", "out"), ("pbias", "inout"), ("pcas", "inout")]
    ports += [("trim%d" % k, "in") for k in range(TRIM_BITS)]
    ports += [("iramp", "out"), ("ipnp", "out"), ("icomp", "out"), ("ishot", "out")]
    for k, (net, direction) in enumerate(ports):
        sheet.pin(-600, 60 * k, net, direction)

    # core line, one unit per branch and one for the tap
    sheet.note(0, -250, "core line: pfet units W 8 L 20 in two 4 um fingers, out of the leaky wide bin, 160 um2 "
               "each so that a unit's mismatch tilts the period's temperature slope little; about 1.4 pF each")
    for k, drain in enumerate(["wi_gate", "mi_gate", "tail"]):
        sheet.fet("pfet", 200 * k, 0, CORE_UNIT, drain, "pgate", "VDDA", "VDDA", fingers=CORE_FINGERS)
    sheet.note(600, -150, "core tap: one unit, 100 nA into the n mirror, so that it drifts with VDDA exactly as "
               "the MI branch that the loop holds")
    sheet.fet("pfet", 600, 0, CORE_UNIT, "nbias", "pgate", "VDDA", "VDDA", fingers=CORE_FINGERS)

    # loop compensation on the core gate line
    sheet.note(800, -150, "loop compensation: MIM %g x %g um, 3 pF from the core gate line to VDDA, sets the OTA "
               "loop's crossover near 20 kHz, below the OTA mirror poles" % CORE_CAP)
    sheet.lines.append("C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1 model=cap_mim_m3_1 W=%g L=%g "
                       "MF=1 spiceprefix=X}" % CORE_CAP)
    sheet.label(800, -30, "pgate")
    sheet.label(800, 30, "VDDA")

    # nfet mirror from the core tap
    sheet.note(0, 250, "n mirror: units W 1.5 L 10 at 25 nA, diode of %d, sinks of %d and %d" % (
        NMIRROR_DIODE_UNITS, BIAS_SINK_UNITS, CASCODE_SINK_UNITS))
    x = 0
    for k in range(NMIRROR_DIODE_UNITS):
        sheet.fet("nfet", x, 400, NMIRROR_UNIT, "nbias", "nbias", "VSSA", "VSSA")
        x += 200
    for k in range(BIAS_SINK_UNITS):
        sheet.fet("nfet", x, 400, NMIRROR_UNIT, "sink_b", "nbias", "VSSA", "VSSA")
        x += 200
    for k in range(CASCODE_SINK_UNITS):
        sheet.fet("nfet", x, 400, NMIRROR_UNIT, "sink_c", "nbias", "VSSA", "VSSA")
        x += 200

    # sink cascodes on the MI SCM gate, which sits a fixed step above VSSA
    sheet.note(x, 250, "sink cascodes W 16 L 4 on mi_gate: the sinks keep about 0.15 V while pbias follows VDDA")
    sheet.fet("nfet", x, 400, SINK_CASCODE, "pbias", "mi_gate", "sink_b", "VSSA")
    sheet.fet("nfet", x + 200, 400, SINK_CASCODE, "pcas", "mi_gate", "sink_c", "VSSA")

    # bias line diode and cascode bias, all bias line devices are the trim segment
    sheet.note(0, 650, "bias line diode: %d trim segments W 0.45 L 19 at 13 nA each, so that the taps and the "
               "trim stacks track it over process and temperature; cascode bias: four W 0.42 L 15 in series "
               "at 25 nA, 0.4 V over the units" % BIAS_DIODE_SEGMENTS)
    sheet.note(0, 700, "cascode bias units are L 15, not L 20: at W 0.42 the slow models' Pclm falls through zero "
               "near L 20, which the model check refuses; four L 15 keep the area and W/L of three L 20")
    for k in range(BIAS_DIODE_SEGMENTS):
        sheet.fet("pfet", 200 * k, 800, TRIM_SEGMENT, "pbias", "pbias", "VDDA", "VDDA")
    nodes = ["VDDA"] + ["pcas_%d" % k for k in range(1, CASCODE_BIAS_SERIES)] + ["pcas"]
    for k in range(CASCODE_BIAS_SERIES):
        sheet.fet("pfet", 200 * (BIAS_DIODE_SEGMENTS + k), 800, CASCODE_BIAS, nodes[k + 1], "pcas", nodes[k], "VDDA")

    # untrimmed taps
    sheet.note(0, 1050, "untrimmed taps: %d trim segments each, 100 nA, with a W 4 L 1 cascode" % TAP_SEGMENTS)
    x = 0
    for out in ["ipnp", "icomp", "ishot"]:
        for k in range(TAP_SEGMENTS):
            sheet.fet("pfet", x, 1200, TRIM_SEGMENT, "%s_s" % out, "pbias", "VDDA", "VDDA")
            x += 200
        sheet.fet("pfet", x, 1200, CASCODE, out, "pcas", "%s_s" % out, "VDDA", name="M%s_out" % out)
        x += 400

    # fixed ramp block of K0 units
    sheet.note(0, 1450, "trim unit: %d segments W 0.45 L 19 in series, 1.6 nA, sigma 0.9 %% by a 120-unit Monte Carlo" % TRIM_SEGMENTS)
    sheet.note(0, 1500, "fixed block: %d stacks of %d segments, two units each, since only its sum "
               "sets K0; K0 of %d puts the tt word near the middle and leaves the slow and fast words "
               "room for the mismatch spread" % (K0 // 2, FIXED_SEGMENTS, K0))
    for k in range(K0 // 2):
        trim_stack(sheet, 200 * k, 1600, "VDDA", "fixed_s", "f%d" % k, FIXED_SEGMENTS)
    sheet.fet("pfet", 200 * (K0 // 2), 1600, CASCODE, "iramp", "pcas", "fixed_s", "VDDA", name="Mfixed_out")

    # binary-weighted bits, each with its cascode and a steering pair
    y = 1600 + 100 * TRIM_SEGMENTS + 400
    for bit in range(TRIM_BITS):
        sheet.note(0, y - 150, "bit %d: %d units" % (bit, 2 ** bit))
        for k in range(2 ** bit):
            trim_stack(sheet, 200 * k, y, "VDDA", "b%d_s" % bit, "b%d_%d" % (bit, k))
        x = 200 * 2 ** bit
        sheet.fet("pfet", x, y, CASCODE, "b%d_c" % bit, "pcas", "b%d_s" % bit, "VDDA")
        sheet.fet("pfet", x + 200, y, SWITCH_P, "iramp", "trim%d_b" % bit, "b%d_c" % bit, "VDDA", name="Mbit%d_out" % bit)

        # steer an unused bit to VSSA, so that its stack runs at the same point either way
        sheet.fet("pfet", x + 600, y, SWITCH_P, "VSSA", "trim%d" % bit, "b%d_c" % bit, "VDDA")

        # invert the trim level so that a high bit turns its switch on
        sheet.fet("pfet", x + 400, y, SWITCH_P, "trim%d_b" % bit, "trim%d" % bit, "VDDA", "VDDA")
        sheet.fet("nfet", x + 400, y + 200, INVERTER_N, "trim%d_b" % bit, "trim%d" % bit, "VSSA", "VSSA")
        y += 100 * TRIM_SEGMENTS + 400
    sheet.write("pmirror")


def startup():
    sheet = Sheet()
    ports = [("VDDA", "inout"), ("VSSA", "inout"), ("en", "in"), ("pgate", "inout"), ("pbias", "inout"),
             ("pcas", "inout"), ("nbias", "in"), ("mi_gate", "inout"), ("wi_gate", "inout")]
    for k, (net, direction) in enumerate(ports):
        sheet.pin(-400, 40 * k, net, direction)

    # enable inverter and power-down pull-ups
    sheet.note(0, -110, "enable inverter, minimum devices")
    sheet.fet("pfet", 0, 0, SWITCH_P, "enb", "en", "VDDA", "VDDA")
    sheet.fet("nfet", 0, 200, INVERTER_N, "enb", "en", "VSSA", "VSSA")
    sheet.note(300, -110, "power-down pull-ups: W 1 L 0.5, off and leaking below 1 pA in operation")
    for k, line in enumerate(["pgate", "pbias", "pcas"]):
        sheet.fet("pfet", 300 * (k + 1), 0, SWITCH_P, line, "en", "VDDA", "VDDA")
    sheet.note(1200, -110, "power-down pull-down: W 0.42 L 4 clears nbias, which a conversion leaves charged and whose "
               "slow decay would keep the bias-line sinks drawing from the pulled-up pbias; it leaks below 5 pA "
               "into the 100 nA diode in operation")
    sheet.fet("nfet", 1200, 200, NBIAS_CLEAR, "nbias", "enb", "VSSA", "VSSA")

    # core kick, released by a copy of the core current charging a MIM node
    sheet.note(0, 390, "start-up sense: two W 1 L 5 in series copy the core line into the MIM node, no current once "
               "charged; a single W 1 L 10 carries the same 60 nA but sits in a bin whose ss model has a negative "
               "Pclm, which ngspice's model check refuses")
    nodes = ["VDDA"] + ["st_%d" % k for k in range(1, STARTUP_SENSE_SERIES)] + ["st"]
    for k in range(STARTUP_SENSE_SERIES):
        sheet.fet("pfet", -300 * k, 500, STARTUP_SENSE, nodes[k + 1], "pgate", nodes[k], "VDDA")
    sheet.note(300, 590, "clears the start-up cap in power-down")
    sheet.fet("nfet", 300, 700, (1.0, 0.5), "st", "enb", "VSSA", "VSSA")
    sheet.note(600, 390, "kick gate: NOR of st and the power-down level, skewed by a W 0.42 L 1 lvt pull-up and a "
               "W 0.42 L 16 pull-down to trip at 0.9 V at ss, 0 degC, 1.62 V, above the 0.8 V that a dip to 0.6 V "
               "leaves on st; the lvt pfet leaks 1 nA at ff, 70 degC, a W 1 L 0.5 one 26 nA")
    sheet.fet("pfet", 600, 500, NOR_PULLUP, "nor1", "st", "VDDA", "VDDA", flavour="_lvt")
    sheet.fet("pfet", 600, 700, SWITCH_P, "kick", "enb", "nor1", "VDDA")
    sheet.fet("nfet", 900, 700, NOR_PULLDOWN, "kick", "st", "VSSA", "VSSA")
    sheet.fet("nfet", 1200, 700, INVERTER_N, "kick", "enb", "VSSA", "VSSA")
    sheet.note(1200, 290, "dead-core sense: conducts once pgate sits a threshold above mi_gate, which a running core never reaches")
    sheet.fet("nfet", 1200, 400, DEAD_SENSE, "st", "pgate", "mi_gate", "VSSA")
    sheet.note(1500, 590, "core kick: ties the core line to the WI SCM gate, so the core runs as a diode into "
               "that SCM and charges its 67-unit gate line; the WI SCM's gate sits 0.2 V below the MI one, so the "
               "tied core still carries tens of nA at ss, 0 degC, 1.62 V")
    sheet.fet("nfet", 1500, 700, (1.0, 0.5), "pgate", "kick", "wi_gate", "VSSA")
    sheet.note(1500, 890, "MI gate lift: a W 1 L 0.5 follower from VDDA raises mi_gate while the kick is on, so the MI "
               "SCM and the OTA's non-inverting input start with the core instead of waiting for the OTA to slew "
               "them up, and the dead-core sense turns off; wake at ss, 0 degC, 1.62 V falls from 70 to about 53 us")
    sheet.fet("nfet", 1500, 1000, (1.0, 0.5), "VDDA", "kick", "mi_gate", "VSSA")
    sheet.note(1800, 890, "bias line tie: W 1 L 0.5 joins nbias to wi_gate while the kick is on, so the bias-line sinks "
               "start with the core; without it and the lift, a 10 us ramp leaves the core at 0 nA at ss")
    sheet.fet("nfet", 1800, 1000, (1.0, 0.5), "nbias", "kick", "wi_gate", "VSSA")

    sheet.note(1800, 350, "start-up cap: MIM %g x %g um, long enough that the OTA inputs, which a fast supply return "
               "couples up, discharge before release, and short enough that the kick ends within 40 us at ss, 0 degC, "
               "1.62 V, where the tied core carries only 15 nA" % (START_CAP, START_CAP))
    sheet.lines.append("C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 500 0 0 {name=C1 model=cap_mim_m3_1 W=%g L=%g "
                       "MF=1 spiceprefix=X}" % (START_CAP, START_CAP))
    sheet.label(1800, 470, "st")
    sheet.label(1800, 530, "VSSA")

    # current floor on the core line
    y = 2300
    sheet.note(0, y - 110, "current floor: a core that a supply dip leaves at a few percent keeps the MIM node "
               "charged and looks alive to the ratio senses, so it is never kicked, and its OTA tail is as starved as "
               "the core. The floor pulls pgate down while a core tap carries less than a fixed current, and leaves "
               "the core to the OTA above it")
    sheet.note(0, y - 60, "fixed current: %d trim segments at full gate drive, off in power-down, 40 to 55 nA at "
               "1.62 V and 95 to 125 nA at 1.98 V, most of the spread from the supply; a diode of %d n mirror units, so "
               "the sink carries a third" % (FLOOR_SEGMENTS, FLOOR_DIODE_UNITS))
    nodes = ["VDDA"] + ["floor_%d" % k for k in range(1, FLOOR_SEGMENTS)] + ["floor_bias"]
    for k in range(FLOOR_SEGMENTS):
        sheet.fet("pfet", 200 * k, y, TRIM_SEGMENT, nodes[k + 1], "enb", nodes[k], "VDDA")
    x = 200 * FLOOR_SEGMENTS
    for k in range(FLOOR_DIODE_UNITS):
        sheet.fet("nfet", x, y + 200, NMIRROR_UNIT, "floor_bias", "floor_bias", "VSSA", "VSSA")
        x += 200

    # compare a core tap with the fixed sink
    sheet.note(x, y - 60, "floor sense: a copy of the start-up sense, 60 nA when running, against one n mirror unit; "
               "it trips at 16 nA of a 100 nA core unit at ss, 0 degC, 1.62 V and at no more than 58 nA at ff, 0 degC, "
               "1.98 V. A W 4 L 20 finger of a core unit tracked the core better but its gate on pgate slowed wake at "
               "ss by 5 us")
    nodes = ["VDDA"] + ["alive_%d" % k for k in range(1, STARTUP_SENSE_SERIES)] + ["alive"]
    for k in range(STARTUP_SENSE_SERIES):
        sheet.fet("pfet", x, y - 300 * k, STARTUP_SENSE, nodes[k + 1], "pgate", nodes[k], "VDDA")
    sheet.fet("nfet", x, y + 200, NMIRROR_UNIT, "alive", "floor_bias", "VSSA", "VSSA")

    # NOR of the sense and the power-down level
    sheet.fet("pfet", x + 300, y, FLOOR_GATE, "starved_p", "alive", "VDDA", "VDDA")
    sheet.fet("pfet", x + 300, y + 200, SWITCH_P, "starved", "enb", "starved_p", "VDDA")
    sheet.fet("nfet", x + 600, y + 200, FLOOR_GATE, "starved", "alive", "VSSA", "VSSA")
    sheet.fet("nfet", x + 900, y + 200, INVERTER_N, "starved", "enb", "VSSA", "VSSA")

    # pull pgate down through a mirror limit
    sheet.note(x + 1200, y - 60, "floor pull: %d n mirror units on the fixed diode, about 5 times the fixed current, so "
               "pgate moves by a few mV in the sense's delay and the core does not overshoot" % FLOOR_PULL_UNITS)
    sheet.note(x + 1200, y - 10, "pull switch: minimum width, because its drain junction clamps pgate when a dip to 0 V "
               "couples it below VSSA, and the charge that the MIM loses there leaves the core starved after the "
               "dip; at W 1 the 0 V dip at ss, 0 degC, 1.62 V recovered in 59 us, at W 0.42 in 39 us, against 29 us "
               "without the floor")
    sheet.fet("nfet", x + 1200, y + 200, FLOOR_SWITCH, "pgate", "starved", "pull_s", "VSSA")
    for k in range(FLOOR_PULL_UNITS):
        sheet.fet("nfet", x + 1500 + 200 * k, y + 200, NMIRROR_UNIT, "pull_s", "floor_bias", "VSSA", "VSSA")

    # bias line kick, a latch that opens its own sense path once released
    sheet.note(0, 1290, "bias line sense: one tap of %d segments against %d sinks of half an n mirror unit, "
               "releases at %.0f %% of final" % (TAP_SEGMENTS, SENSE_CHAINS, 100 * SENSE_CHAINS / 8))
    for k in range(TAP_SEGMENTS):
        sheet.fet("pfet", -200 * (k + 1), 1100, TRIM_SEGMENT, "sense", "pbias", "VDDA", "VDDA")
    sheet.fet("nfet", 300, 1100, (1.0, 0.5), "sense", "boost", "sense_s", "VSSA")
    for chain in range(SENSE_CHAINS):
        x = 600 + 200 * chain
        sheet.fet("nfet", x, 1300, NMIRROR_UNIT, "sense_s", "nbias", "sense_%d" % chain, "VSSA")
        sheet.fet("nfet", x, 1500, NMIRROR_UNIT, "sense_%d" % chain, "nbias", "VSSA", "VSSA")
    sheet.note(300, 1690, "holds the sense node low in power-down and while the core kick is on")
    sheet.fet("nfet", 300, 1800, INVERTER_N, "sense", "enb", "VSSA", "VSSA")
    sheet.fet("nfet", 300, 2000, INVERTER_N, "sense", "kick", "VSSA", "VSSA")
    sheet.note(600, 1690, "kick driver")
    sheet.fet("pfet", 600, 1800, SWITCH_P, "boost", "sense", "VDDA", "VDDA")
    sheet.fet("nfet", 600, 2000, INVERTER_N, "boost", "sense", "VSSA", "VSSA")
    sheet.note(900, 1690, "bias line kick: switch and a W 20 L 1 limiter on the n mirror, a few uA")
    sheet.fet("nfet", 900, 1800, (2.0, 0.5), "pbias", "boost", "limit", "VSSA")
    sheet.fet("nfet", 900, 2000, KICK_LIMIT, "limit", "nbias", "VSSA", "VSSA")
    sheet.write("startup")


if __name__ == "__main__":
    scm_wi()
    scm_mi()
    pmirror()
    startup()
