#!/usr/bin/env python3
# Trim, tester-window and process records

import argparse
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from girth.figures import FigureError, read_figures  # noqa: E402
from girth.process import mim_class  # noqa: E402

SAMPLE_FOLDER = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")
REFUSAL = re.compile(r"^temperature: trim refused at (\S+) degC: (.+)$")
TESTER_ERROR = re.compile(r"^error_c_tester_(?P<tester>-?[\d.]+)c = ")
TESTER_REFUSAL = re.compile(r"^refused_tester_(?P<tester>-?[\d.]+)c = 1$")
WORD_MIN, WORD_MAX = 0, 31
SIGMAS = 4
LIMIT_C = 3.0


class RecordError(ValueError):
    pass


def runs(folder, bench):
    """Each run's command.log of a bench in a signoff sim folder, by run name."""
    root = Path(folder) / "spec" / bench
    if not root.is_dir():
        raise RecordError(f"{root}: no runs of {bench}")
    logs = {path.parent.name: path for path in sorted(root.glob("*/command.log"))}
    if not logs:
        raise RecordError(f"{root}: no command.log")
    return logs


def figures(log, names):
    try:
        return read_figures(log.read_text(errors="replace"), names)
    except (OSError, FigureError) as error:
        raise RecordError(f"{log}: {error}") from None


def refusal(log):
    for line in log.read_text(errors="replace").splitlines():
        match = REFUSAL.match(line.strip())
        if match:
            return match.group(2)
    return None


def sample_runs(folder, bench="temperature"):
    """Mismatch samples by corner, each {sample: log}."""
    corners = {}
    for name, log in runs(folder, bench).items():
        match = SAMPLE_FOLDER.match(name)
        if match:
            corners.setdefault(match["corner"], {})[int(match["sample"])] = log
    if not corners:
        raise RecordError(f"{folder}: no mismatch sample of {bench}")
    return corners


def spread(values):
    if len(values) < 2:
        raise RecordError(f"{len(values)} ideal words are too few for a spread")
    return statistics.mean(values), statistics.stdev(values)


def index_spread(corner, indices):
    """Mean and sigma of the samples' MIM index."""
    mean, sigma = spread(list(indices.values()))
    return (f"{corner}: MIM index of the word-16 read, mean {mean:+.2f} %, sigma {sigma:.2f} %, "
            f"{min(indices.values()):+.2f} to {max(indices.values()):+.2f} %")


def trim_record(folder):
    """Words, refusals, worst error and MIM index spread of the mismatch samples at each corner."""
    lines = []
    for corner, samples in sorted(sample_runs(folder).items()):
        ideal, words, refused, errors, indices = {}, {}, {}, {}, {}
        for sample, log in sorted(samples.items()):
            found = figures(log, ["ideal_word", "mim_index_pct"])
            ideal[sample], indices[sample] = found["ideal_word"], found["mim_index_pct"]
            reason = refusal(log)
            if reason:
                refused[sample] = reason
                continue
            found = figures(log, ["word", "error_c"])
            words[sample] = int(found["word"])
            errors[sample] = found["error_c"]
        mean, sigma = spread(list(ideal.values()))
        lines.append(f"{corner}: {len(samples)} samples, ideal word mean {mean:.2f}, sigma {sigma:.2f}, "
                     f"{SIGMAS} sigma band {mean - SIGMAS * sigma:.2f} to {mean + SIGMAS * sigma:.2f} "
                     f"(range {WORD_MIN} to {WORD_MAX})")
        lines.append(f"{corner}: ideal words {min(ideal.values()):.2f} to {max(ideal.values()):.2f}, "
                     f"end words taken {sum(1 for s in words if words[s] in (WORD_MIN, WORD_MAX) and not WORD_MIN <= ideal[s] <= WORD_MAX)}")
        if words:
            worst = max(errors, key=errors.get)
            lines.append(f"{corner}: trim words {min(words.values())} to {max(words.values())}, worst error "
                         f"{errors[worst]:.2f} degC (sample {worst})")
        lines.append(f"{corner}: refused {len(refused)}")
        for sample, reason in sorted(refused.items()):
            lines.append(f"{corner}:   sample {sample}: {reason}")
        lines.append(index_spread(corner, indices))
    return lines


def tester_record(folder):
    """Worst error over the mismatch samples for each tester temperature."""
    lines = []
    for corner, samples in sorted(sample_runs(folder).items()):
        errors, refused, indices = {}, {}, {}
        for sample, log in sorted(samples.items()):
            indices[sample] = figures(log, ["mim_index_pct"])["mim_index_pct"]
            lines_of_log = log.read_text(errors="replace").splitlines()
            names = {match.group(0)[:-3]: float(match["tester"])
                     for match in map(TESTER_ERROR.match, lines_of_log) if match}
            for name, value in figures(log, list(names)).items() if names else ():
                errors.setdefault(names[name], {})[sample] = value
            for match in filter(None, map(TESTER_REFUSAL.match, lines_of_log)):
                refused.setdefault(float(match["tester"]), []).append(sample)
            if not names and not any(sample in found for found in refused.values()):
                raise RecordError(f"{log}: no tester temperature read")
        for tester in sorted(set(errors) | set(refused)):
            by_sample = errors.get(tester, {})
            if by_sample:
                worst = max(by_sample, key=by_sample.get)
                above = sum(1 for value in by_sample.values() if value > LIMIT_C)
                lines.append(f"{corner}: tester {tester:g} degC, {len(by_sample)} samples, worst error "
                             f"{by_sample[worst]:.2f} degC (sample {worst}), {above} above {LIMIT_C:g}, "
                             f"refused {len(refused.get(tester, []))}")
            else:
                lines.append(f"{corner}: tester {tester:g} degC, every sample refused")
        lines.append(index_spread(corner, indices))
    return lines


def process_record(folder, bench="process_readout"):
    """MIM index of each corner's trim read."""
    lines = []
    for name, log in runs(folder, bench).items():
        found = figures(log, ["mim_index_pct", "ideal_word"])
        index = found["mim_index_pct"]
        lines.append(f"{name}: MIM index {index:+.2f} % ({mim_class(index)}), "
                     f"ideal word {found['ideal_word']:.2f}")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["trim", "testers", "process"])
    parser.add_argument("folder", help="out folder of signoff sim")
    args = parser.parse_args()
    record = {"trim": trim_record, "testers": tester_record, "process": process_record}[args.record]
    print(f"records: {args.record} record of {args.folder}", flush=True)
    for line in record(args.folder):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except RecordError as problem:
        print(f"records: {problem}", file=sys.stderr)
        sys.exit(1)
