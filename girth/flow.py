# Flow report reading

import re
import xml.etree.ElementTree as ElementTree

SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
GATING_ENDPOINT = "clock gating-check end-point"


class FlowError(RuntimeError):
    pass


def sections(text):
    found = {}
    name = None
    for line in text.splitlines():
        marker = re.match(r"^section (\w+)\s*$", line)
        if marker:
            name = marker.group(1)
            if name in found:
                raise FlowError(f"section {name} appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    if "end" not in found:
        raise FlowError("the timing report stops before its end marker")
    return {key: "\n".join(lines) for key, lines in found.items()}


def section(text, name):
    parts = sections(text)
    if name not in parts:
        raise FlowError(f"the timing report has no section {name}")
    return parts[name]


def worst_slack(text):
    slacks = []
    for line in text.splitlines():
        if "slack" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"unreadable slack line: {line.strip()}")
        value = float(match.group(1))

        # reject a verdict that disagrees with its own sign
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise FlowError(f"slack and verdict disagree: {line.strip()}")
        slacks.append(value)
    if not slacks:
        raise FlowError("no timed path in the section")
    return min(slacks)


def corner_slacks(text):
    parts = {name: section(text, name) for name in ("setup", "hold", "gate_setup", "gate_hold")}

    # The enable into the clock-gate cell must be timed against its clock.
    for name in ("gate_setup", "gate_hold"):
        if GATING_ENDPOINT not in parts[name]:
            raise FlowError(f"section {name} times no clock gating check")

    setup = min(worst_slack(parts["setup"]), worst_slack(parts["gate_setup"]))
    hold = min(worst_slack(parts["hold"]), worst_slack(parts["gate_hold"]))
    return setup, hold


def design_size(text):
    part = section(text, "design")
    cells = re.findall(r"^cells (\d+)\s*$", part, re.MULTILINE)
    areas = re.findall(r"^Design area (\d+(?:\.\d+)?) um\^2 ", part, re.MULTILINE)
    if len(cells) != 1 or len(areas) != 1:
        raise FlowError("section design needs one cell count and one design area")
    return int(cells[0]), float(areas[0])


def last_count(text, pattern, what):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise FlowError(f"no {what} count in the log")
    return int(counts[-1])


def route_violations(log):
    return last_count(log, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", "detailed-route violation")


def antenna_violations(log):
    nets = last_count(log, r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", "antenna net violation")
    pins = last_count(log, r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", "antenna pin violation")
    return nets + pins


def drc_items(lyrdb):
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as problem:
        raise FlowError(f"unreadable DRC database: {problem}") from None
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise FlowError("the DRC database has no categories or items")
    if len(categories) == 0:
        raise FlowError("the DRC database lists no rule, so the deck did not run")
    return len(items.findall("item"))
