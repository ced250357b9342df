"""Device counts of a SPICE hierarchy"""

import re
from pathlib import Path

TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def _logical_lines(text):
    """Join '+' continuations and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """Map each subcircuit name (lower case) to the instance lines of its body."""
    bodies = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]} inside {current}")
            if len(words) < 2:
                raise NetlistError(f"unnamed .subckt: {line!r}")
            current = words[1].lower()
            bodies[current] = []
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f".ends with no .subckt: {line!r}")
            current = None
        elif current is not None:
            bodies[current].append(words)
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return bodies


def _instance_model(words):
    """The subcircuit or model that an X line instantiates (last word without '=')."""
    positional = [word for word in words[1:] if "=" not in word]
    if not positional:
        raise NetlistError(f"instance without a model: {' '.join(words)}")
    return positional[-1].lower()


def count_transistors(bodies, top):
    """MOSFETs under subcircuit TOP, counting through every level."""
    memo = {}

    def count(name, path):
        if name in memo:
            return memo[name]
        if name in path:
            raise NetlistError(f"subcircuit {name} instantiates itself")
        if name not in bodies:
            raise NetlistError(f"subcircuit {name} is not defined")
        total = 0
        for words in bodies[name]:
            letter = words[0][0].lower()
            if letter == "m":
                total += 1
            elif letter == "x":
                model = _instance_model(words)
                if TRANSISTOR.match(model):
                    total += 1
                elif model in bodies:
                    total += count(model, path | {name})
                elif not model.startswith("sky130_fd_pr__"):
                    raise NetlistError(f"{name}: instance of undefined subcircuit {model}")
        memo[name] = total
        return total

    return count(top.lower(), frozenset())


def count_files(paths, top):
    """Count MOSFETs under TOP, with subcircuits taken from every file in PATHS."""
    text = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"missing netlist {path}")
        text.append(path.read_text())
    return count_transistors(subcircuits("\n".join(text)), top)
