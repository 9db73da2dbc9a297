import argparse
import sys
from pathlib import Path

KEYS = ("ad", "pd", "as", "ps", "w", "l")
SUPPLIES = ("vss", "vdd", "0")


class NetlistError(Exception):
    pass


def parameters(words, line):
    values = {}
    for word in words:
        key, sep, value = word.partition("=")
        if not sep:
            raise NetlistError(f"unparsed transistor line: {line}")
        values[key.lower()] = value
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise NetlistError(f"transistor line without {', '.join(missing)}: {line}")
    if set(values) - set(KEYS):
        raise NetlistError(f"transistor line with other parameters: {line}")
    try:
        return {key: float(values[key]) for key in KEYS}, values["w"], values["l"]
    except ValueError:
        raise NetlistError(f"unparsed value in: {line}") from None


def fold(text):
    """The netlist TEXT with parallel fingers folded, and the transistor counts before and after.

    Magic extracts every finger as its own transistor, which doubles the simulation time of the
    vco's benches. Fingers in parallel (same model, gate, body, L and finger width, and the same
    two diffusion nets in either order) become one instance with m set to their count. Their
    junction areas and perimeters are summed on each net and shared out evenly, so the junction
    capacitance and every current are those of the fingers. All other lines pass unchanged."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    groups, order, kept, fingers = {}, [], [], 0
    insert_at = None
    for line in joined:
        words = line.split()
        if words and words[0].upper().startswith("X") and len(words) > 5 and "fet" in words[5]:
            drain, gate, source, body, model = words[1:6]
            values, width, length = parameters(words[6:], line)
            key = (model, gate, body, frozenset((drain, source)), length, width)
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append((drain, source, values))
            fingers += 1
            if insert_at is None:
                insert_at = len(kept)
            continue
        kept.append(line)
    if not fingers:
        raise NetlistError("no transistor in the netlist")

    folded = []
    for index, key in enumerate(order):
        model, gate, body, _, length, width = key
        members = groups[key]
        drain, source = members[0][0], members[0][1]
        # a supply as the source, so that a tail reads the usual way round
        if drain in SUPPLIES and source not in SUPPLIES:
            drain, source = source, drain
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        for finger_drain, finger_source, values in members:
            area[finger_drain] += values["ad"]
            perimeter[finger_drain] += values["pd"]
            area[finger_source] += values["as"]
            perimeter[finger_source] += values["ps"]
        count = len(members)
        if drain == source:
            ad = as_ = area[drain] / 2
            pd = ps = perimeter[drain] / 2
        else:
            ad, as_, pd, ps = area[drain], area[source], perimeter[drain], perimeter[source]
        folded.append(f"XF{index} {drain} {gate} {source} {body} {model} ad={ad / count:.6g} "
                      f"pd={pd / count:.6g} as={as_ / count:.6g} ps={ps / count:.6g} w={width} l={length} m={count}")
    lines = kept[:insert_at] + ["* fingers folded by layout/merge_fingers.py"] + folded + kept[insert_at:]
    return "\n".join(lines) + "\n", fingers, len(folded)


def main(argv=None):
    parser = argparse.ArgumentParser(description="fold parallel fingers of an extracted netlist")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    if not args.source.is_file():
        print(f"missing extracted netlist {args.source}", file=sys.stderr)
        return 1
    try:
        text, before, after = fold(args.source.read_text())
    except NetlistError as reason:
        print(reason, file=sys.stderr)
        return 1
    args.target.write_text(text)
    print(f"{args.target}: {before} fingers folded into {after} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
