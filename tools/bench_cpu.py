#!/usr/bin/env python3
# CPU time of each bench from process samples

import re
import subprocess
import sys
import time
from collections import defaultdict

SAMPLE_PERIOD_S = 2
RUN_PATH = re.compile(r"build/signoff/([^/\s]+)/(spec|faults)/([^/\s]+)")


class SampleError(Exception):
    pass


def bench_of(command):
    match = RUN_PATH.search(command)
    if match:
        config, group, name = match.groups()
        return f"{config} {name}" if group == "spec" else f"{config} faults"
    words = command.split()
    if not words:
        raise SampleError("empty command in a sample")
    return "other " + words[0].rsplit("/", 1)[-1]


def read_samples(lines):
    # each line: pid, cpu seconds, resident kB, command; an exited process that is not reaped yet
    # shows as "[name] <defunct>" and keeps its pid, so it counts under the command sampled before
    seconds_of = {}
    resident_of = {}
    command_of = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        parts = line.split(None, 3)
        if len(parts) < 4 or not parts[0].isdigit():
            raise SampleError(f"line {number} is not 'pid seconds kB command': {line.strip()!r}")
        try:
            seconds = float(parts[1])
            resident = int(parts[2])
        except ValueError:
            raise SampleError(f"line {number} has no CPU seconds or resident size: {line.strip()!r}") from None
        pid, command = parts[0], parts[3].strip()
        seconds_of[pid] = max(seconds_of.get(pid, 0.0), seconds)
        resident_of[pid] = max(resident_of.get(pid, 0), resident)
        if not command.startswith("[") or pid not in command_of:
            command_of[pid] = command
    if not seconds_of:
        raise SampleError("no samples")
    return {(pid, command_of[pid]): (seconds, resident_of[pid]) for pid, seconds in seconds_of.items()}


def totals(latest):
    sums = defaultdict(float)
    for (_, command), (seconds, _) in latest.items():
        sums[bench_of(command)] += seconds
    return dict(sorted(sums.items(), key=lambda item: -item[1]))


def peaks(latest):
    # largest resident size of one process of each bench, in kB
    largest = defaultdict(int)
    for (_, command), (_, resident) in latest.items():
        bench = bench_of(command)
        largest[bench] = max(largest[bench], resident)
    return dict(largest)


def watch(path, pid):
    # sample every simulator, layout and flow tool while the watched process lives
    with open(path, "a") as output:
        while subprocess.run(["kill", "-0", str(pid)], capture_output=True).returncode == 0:
            listing = subprocess.run(["ps", "-eo", "pid=,times=,rss=,args="], capture_output=True, text=True).stdout
            for line in listing.splitlines():
                if re.search(r"\b(ngspice|magic|netgen|klayout|iverilog|vvp|openroad|yosys)\b", line):
                    output.write(line.strip() + "\n")
            output.flush()
            time.sleep(SAMPLE_PERIOD_S)


def main(argv):
    if len(argv) == 3 and argv[0] == "watch":
        watch(argv[1], int(argv[2]))
        return 0
    if len(argv) == 2 and argv[0] == "sum":
        with open(argv[1]) as samples:
            latest = read_samples(samples)
        sums, largest = totals(latest), peaks(latest)
        for bench, seconds in sums.items():
            print(f"{bench:40s} {seconds / 60:7.1f} CPU-min {largest[bench] / 1e6:6.2f} GB")
        print(f"{'total':40s} {sum(sums.values()) / 60:7.1f} CPU-min {max(largest.values()) / 1e6:6.2f} GB")
        return 0
    print("usage: bench_cpu.py watch FILE PID | sum FILE", file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SampleError, OSError) as problem:
        print(f"bench_cpu: {problem}", file=sys.stderr)
        sys.exit(1)
