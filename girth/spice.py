# ngspice runs for command benches

import os
import re
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ANALOG = ROOT / "cells" / "girth_analog.spice"
COSIM = ROOT / "benches" / "include" / "ctrl_cosim.sp"
VVP = ROOT / "build" / "cosim" / "girth_ctrl.vvp"
# girth_ctrl and the behavioural model of its clock-gate cell, as every simulation compiles them
CONTROL_SOURCES = [ROOT / "rtl" / "girth_ctrl.sv", ROOT / "rtl" / "sim" / "sky130_fd_sc_hd__dlclkp_1.sv"]


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def header_at(temperature):
    text = Path(environment("SIGNOFF_HEADER")).read_text()
    text, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temperature}", text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"expected one .temp line in the header, found {count}")
    return text


def trim_sources(word):
    if not 0 <= word <= 31:
        raise BenchError(f"trim word {word} outside 0 to 31")
    lines = ["* trim word from the host"]
    for bit in range(5):
        level = "{vdd}" if (word >> bit) & 1 else "0"
        lines.append(f"vtrim{bit} trim{bit}_source 0 {level}")
        lines.append(f"rtrim{bit} trim{bit}_source trim{bit} 10k")
    return "\n".join(lines)


def link_logic(workdir):
    if not VVP.is_file():
        raise BenchError(f"{VVP} is missing; run make cosim")
    link = Path(workdir) / "girth_ctrl.vvp"
    try:
        link.symlink_to(VVP)
    except FileExistsError:
        pass

    # ngspice lower-cases sim_args, so the image is named relative to the run folder
    text = COSIM.read_text().replace("$ROOT/build/cosim/girth_ctrl.vvp", "girth_ctrl.vvp")
    write_shared(Path(workdir) / "ctrl_cosim.sp", text)


def write_shared(path, text):
    """Write an include that decks running beside each other read. An unchanged file is left
    alone, and a new one replaces the old in one step, so that no ngspice reads it half written."""
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return
    partial = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    partial.write_text(text)
    os.replace(partial, path)


def write_deck(workdir, name, temperature, body):
    workdir = Path(workdir)
    link_logic(workdir)
    deck = workdir / f"{name}.sp"
    # Leave out the analog level's own include of the core schematic, because the netlist from
    # signoff already holds girth_core, extracted where it is drawn.
    analog = ANALOG.read_text()
    analog, count = re.subn(r"^\.include\s+girth_core\.spice\s*$", "", analog, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{ANALOG} does not include girth_core.spice once")
    write_shared(workdir / "girth_analog.spice", analog)
    deck.write_text(f"* GIRTH {name}\n{header_at(temperature)}\n"
                    f".include {environment('SIGNOFF_NETLIST')}\n"
                    f".include {workdir / 'girth_analog.spice'}\n"
                    f".include {workdir / 'ctrl_cosim.sp'}\n{body}")
    return deck


# one lock for every line a bench prints, so that lines from parallel runs never run into each
# other and split a figure
_SAY = threading.Lock()


def say(text):
    """Print one whole line."""
    with _SAY:
        sys.stdout.write(f"{text}\n")
        sys.stdout.flush()


def simulate(deck, label):
    say(f"{label}: running {deck.name}")
    log = deck.with_suffix(".log")

    # Keep ngspice's notes out of the printed figures, because a gmin note on stderr can land
    # inside an echoed line when both go to one file.
    with open(log, "w") as output, open(deck.with_suffix(".err"), "w") as notes:
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=output,
                             stderr=notes, timeout=3600)
    text = log.read_text()
    problems = deck.with_suffix(".err").read_text() + text
    if run.returncode != 0 or re.search(r"^\s*error\s*:", problems, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"ngspice failed on {deck.name}, see {log}")
    return text
