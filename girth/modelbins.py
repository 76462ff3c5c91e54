# Model bin check

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from girth.spice import say

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "netlist"
CORNERS = ("tt", "ss", "ff", "sf", "fs")

# The sign-off's simulations load the combined models, xschem and hand decks the ngspice ones.
# Both are checked, since the two sets bin the same devices differently.
LIBRARIES = {
    "combined": "sky130A/libs.tech/combined/sky130.lib.spice",
    "ngspice": "sky130A/libs.tech/ngspice/sky130.lib.spice",
}

# the corners' temperatures, since some of the checks use temperature-scaled parameters
TEMPERATURES = (0, 27, 70)

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+$", re.IGNORECASE)
DONE = "modelbins: deck done"


class ModelBinError(RuntimeError):
    pass


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise ModelBinError(f"line {number} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelBinError(f"{where}: {text!r} is not a plain number") from None
    if not value > 0:
        raise ModelBinError(f"{where}: {text!r} is not positive")
    return value


def device_size(line, where):
    """(model, W, L, nf) of a kit MOSFET, None for another kit device; anything else fails."""
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    if not words[0][0].isalpha() or not positional:
        raise ModelBinError(f"{where}: no device in {line.strip()!r}")
    model = positional[-1]
    if not KIT_DEVICE.match(model):
        raise ModelBinError(f"{where}: {model} is not a kit device")
    if not MOSFET.match(model):
        return None
    if len(positional) != 5:
        raise ModelBinError(f"{where}: {model} needs four terminals, has {len(positional) - 1}")
    values = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise ModelBinError(f"{where}: {model} has no {key.upper()}")
    fingers = number(values.get("nf", "1"), where)
    if fingers != int(fingers):
        raise ModelBinError(f"{where}: nf={values['nf']} is not a whole number")
    return (model.lower(), number(values["w"], where), number(values["l"], where), int(fingers))


def collect(paths):
    """Every (model, W, L, nf) that the netlists hold, sorted, with no repeats."""
    paths = [Path(path) for path in paths]
    if not paths:
        raise ModelBinError("no netlists to read")
    sizes = set()
    for path in paths:
        if not path.is_file():
            raise ModelBinError(f"{path} is missing")
        for line_number, line in logical_lines(path.read_text()):
            text = line.strip()
            if not text or text.startswith("*") or text.startswith("."):
                continue
            size = device_size(text, f"{path.name}:{line_number}")
            if size:
                sizes.add(size)
    if not sizes:
        raise ModelBinError("the netlists hold no kit MOSFET")
    return sorted(sizes)


def describe(size):
    model, width, length, fingers = size
    return f"{model.removeprefix('sky130_fd_pr__')} W {width:g} L {length:g} nf {fingers}"


def section_exists(library, corner):
    text = library.read_text()
    return re.search(rf"^\.lib\s+{re.escape(corner)}\s*$", text, re.MULTILINE | re.IGNORECASE) is not None


def deck_text(library, corner, sizes):
    lines = [f"* model bin check, {library.parent.name} {corner}", f'.lib "{library}" {corner}',
             ".options num_threads=1", "vhigh high 0 1.8", "vmid mid 0 0.9"]

    # bias each device as a diode at half the supply
    for index, (model, width, length, fingers) in sizes.items():
        nets = "mid mid 0 0" if "nfet" in model else "mid mid high high"
        lines.append(f"xd{index} {nets} {model} W={width:g} L={length:g} nf={fingers}")

    lines += [".control", "if $?ng_nomodcheck", "echo modelbins: ng_nomodcheck is set", "quit 1", "end"]
    for temperature in TEMPERATURES:
        lines += [f"option temp={temperature}", "op"]
    lines += [f"echo {DONE}", "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(folder, library, corner, sizes):
    """ngspice's output for one deck, which stops at the first refused device."""
    folder.mkdir(parents=True, exist_ok=True)

    # Write an init file of our own that keeps the model check on, because ngspice reads a
    # user init file that may carry the kit's ng_nomodcheck.
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nunset ng_nomodcheck\n")
    deck = folder / "bins.sp"
    deck.write_text(deck_text(library, corner, sizes))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True, timeout=600)
    (folder / "bins.log").write_text(run.stdout)
    return run.returncode, run.stdout


def check_corner(folder, library, corner, sizes):
    """Refusals as {size: reason}; a deck that fails for any other reason raises."""
    remaining = dict(enumerate(sizes))
    refused = {}
    label = f"modelbins: {library.parent.name} {corner}"
    while remaining:
        code, output = run_deck(folder, library, corner, remaining)
        instance = re.search(r"device instance m\.xd(\d+)\.", output)
        missing = re.search(r"^\s*m\.xd(\d+)\.\S+ .*\n\s*could not find a valid modelname", output, re.MULTILINE)
        if instance or missing:
            index = int((instance or missing).group(1))
            reasons = dict.fromkeys(re.findall(r"^Fatal: (.+?)\s*$", output, re.MULTILINE)) if instance else {}
            refused[remaining.pop(index)] = "; ".join(reasons) or "no model bin"
            say(f"{label}: refused {describe(sizes[index])}: {refused[sizes[index]]}")
            continue
        problems = [line.strip() for line in output.splitlines()
                    if re.search(r"^\s*(error|fatal)\b|aborted|ng_nomodcheck is set", line, re.IGNORECASE)]
        if code != 0 or problems or DONE not in output:
            raise ModelBinError(f"{label}: ngspice failed (exit {code}): {'; '.join(problems[:3]) or 'no end of deck'}, "
                                f"see {folder / 'bins.log'}")
        break
    say(f"{label}: {len(sizes) - len(refused)} of {len(sizes)} sizes pass")
    return refused


def check(sizes, folder, corners=CORNERS, libraries=LIBRARIES, jobs=3):
    """Refusals as {(library, corner): {size: reason}}, empty when every size passes everywhere."""
    if shutil.which("ngspice") is None:
        raise ModelBinError("ngspice is not on the PATH")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise ModelBinError("PDK_ROOT is not set")
    runs = []
    for name, relative in libraries.items():
        library = Path(kit) / relative
        if not library.is_file():
            raise ModelBinError(f"{library} is missing")
        for corner in corners:
            if not section_exists(library, corner):
                raise ModelBinError(f"{library} has no section {corner}")
            runs.append((name, corner, library))

    # one thread each, at most three decks at once
    say(f"modelbins: {len(sizes)} sizes in {len(runs)} decks")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {(name, corner): pool.submit(check_corner, Path(folder) / f"{name}-{corner}", library, corner, sizes)
                   for name, corner, library in runs}
        results = {key: future.result() for key, future in futures.items()}
    return {key: refused for key, refused in results.items() if refused}


def report(refusals):
    lines = []
    for (name, corner), refused in sorted(refusals.items()):
        for size, reason in sorted(refused.items()):
            lines.append(f"{describe(size)} refused by the {name} models at {corner}: {reason}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run every MOSFET size of the netlists with the model check on.")
    parser.add_argument("netlists", nargs="*", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "modelbins")
    args = parser.parse_args(argv)
    try:
        sizes = collect(args.netlists or sorted(NETLISTS.glob("*.spice")))
        refusals = check(sizes, args.out)
    except ModelBinError as error:
        say(f"modelbins: cannot check: {error}")
        return 1
    for line in report(refusals):
        say(f"modelbins: {line}")
    say("modelbins: " + ("FAIL" if refusals else f"every size passes at {', '.join(CORNERS)}"))
    return 1 if refusals else 0


if __name__ == "__main__":
    sys.exit(main())
