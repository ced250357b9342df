"""Parallel device merge for the extracted divider"""

import argparse
import sys
from pathlib import Path

MERGED_KINDS = ("fet", "cap_mim")
SUMMED = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_device(number, line):
    words = line.split()
    models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        return None
    model_index = models[0]
    model = words[model_index]
    if not any(kind in model for kind in MERGED_KINDS):
        return None
    nodes = list(words[1:model_index])
    params = {}
    for word in words[model_index + 1:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"line {number}: parameter without a value: {word}")
        try:
            params[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"line {number}: parameter {key} is not a number: {value}") from None
    if "w" not in params or "l" not in params:
        raise NetlistError(f"line {number}: {model} without w and l")
    if "fet" in model:
        if len(nodes) != 4:
            raise NetlistError(f"line {number}: {model} with {len(nodes)} nodes")
        # Drain and source are interchangeable, so put them in one order
        if nodes[0] > nodes[2]:
            nodes[0], nodes[2] = nodes[2], nodes[0]
            for drain, source in (("ad", "as"), ("pd", "ps")):
                if drain in params and source in params:
                    params[drain], params[source] = params[source], params[drain]
    elif len(nodes) != 2:
        raise NetlistError(f"line {number}: {model} with {len(nodes)} nodes")
    return words[0], tuple(nodes), model, params


def merge(text):
    """Return TEXT with exactly parallel MOSFETs and MIM units merged into one device with m."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for _, line in lines):
        raise NetlistError("no .subckt in the netlist")
    groups = {}
    order = []
    for number, line in lines:
        device = parse_device(number, line) if line[:1] in "Xx" else None
        if device is None:
            order.append(line)
            continue
        name, nodes, model, params = device
        multiplier = params.pop("m", 1.0)
        extra = sorted(set(params) - {"w", "l", *SUMMED})
        key = (model, nodes, params["w"], params["l"], tuple((item, params[item]) for item in extra))
        if key not in groups:
            groups[key] = {"name": name, "count": 0.0, "sums": dict.fromkeys(SUMMED, 0.0), "has": set()}
            order.append(key)
        group = groups[key]
        group["count"] += multiplier
        for item in SUMMED:
            if item in params:
                group["sums"][item] += params[item] * multiplier
                group["has"].add(item)

    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        model, nodes, width, length, extra = item
        group = groups[item]
        words = [group["name"], *nodes, model, f"w={width:g}", f"l={length:g}"]
        words += [f"{key}={value:g}" for key, value in extra]
        words += [f"{key}={group['sums'][key] / group['count']:.6g}" for key in SUMMED if key in group["has"]]
        if group["count"] != 1:
            words.append(f"m={group['count']:g}")
        out.append(" ".join(words))
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args(argv)
    if not arguments.source.is_file():
        print(f"merge_devices: missing netlist {arguments.source}", file=sys.stderr)
        return 1
    try:
        text = merge(arguments.source.read_text())
    except NetlistError as error:
        print(f"merge_devices: {arguments.source}: {error}", file=sys.stderr)
        return 1
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    arguments.target.write_text(f"* {arguments.source.name} with its parallel devices merged by layout/merge_devices.py\n" + text)
    devices = sum(1 for line in text.splitlines() if line[:1] in "Xx")
    print(f"merge_devices: {arguments.target} written, {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
