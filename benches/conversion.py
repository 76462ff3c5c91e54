#!/usr/bin/env python3
# Conversion bench

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from girth.figures import FigureError, period_code, read_figures, summarise_conversions  # noqa: E402
from girth.oscillator import (first_period_prediction, oscillator_body, plain_body,  # noqa: E402
                              simulate_read)
from girth.process import load_typical_code  # noqa: E402
from girth.spice import BenchError, environment, say, simulate, trim_sources, write_deck  # noqa: E402
from girth.trim import Characteristic, TrimError, find_trim, read_temperature  # noqa: E402
from girth.window import clock_source  # noqa: E402

CHARACTERISTIC = ROOT / "girth" / "characteristic.json"
START_WORD = 16
TESTER_C = 27.0
TEMPERATURES = (0, 27, 70)
CONVERSION_STOP_US = 700
PARALLEL_RUNS = 2
# periods of the trim read; the temperature bench's window row shows that a window this short
# moves the code by well under a count
TRIM_PERIODS = 8

CONVERSION = """
* supply and host inputs with real edges
vsupply vdda 0 {{vdd}}
bclk clk_source 0 {clock}
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 500n 0 502n {{vdd}})
rrst rst_source rst_n 50
vstart start_source 0 pwl(0 0 1.03u 0 1.032u {{vdd}} 3u {{vdd}} 3.002u 0)
rstart start_source start 50
{trim}
xdut vdda 0 en osc_en trim0 trim1 trim2 trim3 trim4 osc girth_analog
xctrl vdda 0 clk rst_n start osc en osc_en busy done error
+ code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 girth_ctrl_cosim

* The clock is a smooth source with no breakpoints, so the step is capped at 20 ns and every half
* cycle holds at least three points. girth_ctrl sees each clock edge at the first point after it
* crosses half the supply, up to 20 ns late. KLU cuts the cost of each point by about a third and
* breaks only .noise, which this deck does not run.
* XSPICE lets a code model's analog input move at most 0.1 V, or a quarter of its value, between
* Newton iterations, so every clock edge that the bridges sense took about ten more iterations of
* the whole circuit. convabsstep lifts that limit above the supply. The bridges drive no analog
* node, so the solution at each accepted point is the same.
.options num_threads=1 method=gear klu convabsstep=10
.save v(start) v(done) v(error) v(code12) v(code11) v(code10) v(code9) v(code8) v(code7)
+ v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
* stop once done is fully high, so that the code bits, which change on the same edge, are settled
stop when v(done) gt 0.99
tran 20n {stop}u
meas tran t_start when v(start)=0.9 rise=1
meas tran t_done when v(done)=0.5 rise=1
let last = length(time) - 1
let code = (v(code12)[last] gt 0.5) * 4096 + (v(code11)[last] gt 0.5) * 2048 + (v(code10)[last] gt 0.5) * 1024 + (v(code9)[last] gt 0.5) * 512 + (v(code8)[last] gt 0.5) * 256 + (v(code7)[last] gt 0.5) * 128 + (v(code6)[last] gt 0.5) * 64 + (v(code5)[last] gt 0.5) * 32 + (v(code4)[last] gt 0.5) * 16 + (v(code3)[last] gt 0.5) * 8 + (v(code2)[last] gt 0.5) * 4 + (v(code1)[last] gt 0.5) * 2 + (v(code0)[last] gt 0.5) * 1
let time_us = (t_done - t_start) * 1e6
let error = v(error)[last] gt 0.5
echo "code = $&code"
echo "time_us = $&time_us"
echo "error = $&error"
.endc
.end
"""


def oscillator_period(workdir, word, characteristic):
    typical_27 = load_typical_code(CHARACTERISTIC)
    first_period_us, guard = first_period_prediction(characteristic, typical_27, TESTER_C, word)
    body = oscillator_body(trim_sources(word), vdd=float(environment("SIGNOFF_VDD")),
                           periods=TRIM_PERIODS, delay=False, first_period_us=first_period_us,
                           prediction_guard=guard)
    deck = write_deck(workdir, f"oscillator_w{word}", TESTER_C, body)

    # write the plain deck only if the stepped read can't be trusted
    def plain_deck():
        body = plain_body(trim_sources(word), vdd=float(environment("SIGNOFF_VDD")), periods=TRIM_PERIODS)
        return write_deck(workdir, f"oscillator_w{word}_plain", TESTER_C, body)

    deck = simulate_read(deck, "conversion", plain_deck)
    return read_figures(deck.with_suffix(".log").read_text(), ["period_us"])["period_us"] * 1e-6


def convert(workdir, word, temperature):
    body = CONVERSION.format(trim=trim_sources(word), clock=clock_source(), stop=CONVERSION_STOP_US)
    deck = write_deck(workdir, f"conversion_{temperature}c", temperature, body)
    figures = read_figures(simulate(deck, "conversion"), ["code", "time_us", "error"])
    say(f"conversion: {temperature} degC code {figures['code']:.0f}, {figures['time_us']:.1f} us, "
        f"error {figures['error']:.0f}")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--temperatures", type=int, nargs="+", default=list(TEMPERATURES))
    temperatures = parser.parse_args().temperatures
    workdir = Path(environment("SIGNOFF_DIR"))
    characteristic = Characteristic.load(CHARACTERISTIC)

    # trim from an oscillator-only read at the tester temperature
    period = oscillator_period(workdir, START_WORD, characteristic)
    read = round(period_code(period))
    trim = find_trim(read, START_WORD, TESTER_C, characteristic)
    say(f"conversion: word {START_WORD} reads {read}, trim word {trim.word}, "
        f"residual {trim.residual:.1f}")

    # convert at each temperature, two runs at a time
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        runs = {t: pool.submit(convert, workdir, trim.word, t) for t in temperatures}
        results = {t: run.result() for t, run in runs.items()}
    say(f"word = {trim.word}")
    say(f"read_27c_word16 = {read}")

    # convert each clean code to a temperature
    for t, figures in results.items():
        if figures["error"]:
            say(f"conversion: error set at {t} degC, so that code gives no reading")
            continue
        reading = read_temperature(figures["code"], trim, characteristic)
        say(f"reading_{t}c = {reading:.2f}")
    if set(temperatures) != set(TEMPERATURES):
        for t, figures in results.items():
            say(f"code_{t}c = {figures['code']:g}")
        return

    summary = summarise_conversions(results)
    for name, value in summary.items():
        say(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FigureError, TrimError, OSError, subprocess.SubprocessError) as problem:
        print(f"conversion: {problem}", file=sys.stderr)
        sys.exit(1)
