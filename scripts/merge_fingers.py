# ---------------------------------------------------------------------------
# merge_fingers.py  one MOS a switch in an extracted flat netlist
# ---------------------------------------------------------------------------
"""Merge the parallel fingers of an extracted flat netlist into one device.

Magic extracts every finger as its own MOS. Fingers that share gate, body,
model, length and finger width, and whose drain and source are the same pair
of nets, become one device with the total width, nf fingers and the summed
junction areas and perimeters, as a schematic writes them. Capacitors and
other devices pass unchanged. Usage: merge_fingers.py IN OUT
"""
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SIZES = ("ad", "pd", "as", "ps")


class NetlistError(ValueError):
    pass


def parse_params(words, line):
    params = {}
    for word in words:
        key, sep, value = word.partition("=")
        if not sep or not value:
            raise NetlistError(f"not a parameter: {word!r} in {line!r}")
        try:
            params[key.lower()] = float(value)
        except ValueError as error:
            raise NetlistError(f"not a number: {word!r} in {line!r}") from error
    return params


def number(value):
    return f"{value:.6g}"


def merge(text):
    """Return the netlist text with parallel MOS fingers merged."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends")
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in a flat extraction")

    groups = {}
    out = []
    for line in lines:
        words = line.split()
        if not words or not line.startswith("X"):
            out.append(line)
            continue
        model_at = next((i for i, word in enumerate(words) if MOS.match(word)), None)
        if model_at is None:
            if "=" not in line:
                raise NetlistError(f"device without model or sizes: {line!r}")
            out.append(line)
            continue
        if model_at != 5:
            raise NetlistError(f"MOS without four terminals: {line!r}")
        drain, gate, source, body = words[1:5]
        params = parse_params(words[6:], line)
        for key in ("w", "l") + SIZES:
            if key not in params:
                raise NetlistError(f"MOS without {key}: {line!r}")
        if set(params) - {"w", "l", "nf", "m"} - set(SIZES):
            raise NetlistError(f"unexpected MOS parameter: {line!r}")
        fingers = params.get("nf", 1) * params.get("m", 1)
        key = (words[5], params["l"], params["w"] / params.get("nf", 1), gate, body,
               tuple(sorted((drain, source))))
        if key not in groups:
            groups[key] = {"name": words[0], "drain": drain, "source": source,
                           "w": 0.0, "nf": 0, **{size: 0.0 for size in SIZES}}
            out.append(key)
        group = groups[key]
        group["w"] += params["w"] * params.get("m", 1)
        group["nf"] += int(round(fingers))
        for size in SIZES:
            group[size] += params[size] * params.get("m", 1)

    merged = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            model, length, _, gate, body, _ = item
            sizes = " ".join(f"{size}={number(group[size])}" for size in SIZES)
            merged.append(f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model} "
                          f"{sizes} w={number(group['w'])} l={number(length)} nf={group['nf']}")
        else:
            merged.append(item)
    return "\n".join(merged) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py IN OUT", file=sys.stderr)
        return 2
    with open(argv[1]) as handle:
        text = handle.read()
    try:
        body = merge(text)
    except NetlistError as error:
        print(f"merge_fingers.py: {argv[1]}: {error}", file=sys.stderr)
        return 1
    header = f"* written by scripts/merge_fingers.py from {argv[1]}: parallel fingers merged\n"
    with open(argv[2], "w") as handle:
        handle.write(header + body)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
