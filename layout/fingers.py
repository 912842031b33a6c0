"""Merge the fingers of each transistor in a flat ext2spice netlist.

python3 layout/fingers.py FLAT.spice MERGED.spice CELL
"""

import re
import sys


class NetlistError(ValueError):
    """The netlist cannot be read as a flat ext2spice subcircuit."""


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text, cell):
    """Subcircuit `cell` with one instance per transistor, its fingers counted in nf.

    Fingers are grouped by model, gate, bulk, W, L and the pair of drain and source nets. Each
    finger is turned to the first finger's drain and source, so that its junction areas and
    perimeters add to the right terminal. The instance carries the total width with nf fingers,
    as the schematic does, never m: copies made by m share one mismatch draw, which would give a
    pair device the offset of a single finger.
    """
    header, others, groups, order = None, [], {}, []
    for line in logical_lines(text):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            if header is not None:
                raise NetlistError("more than one subcircuit")
            header = ".subckt " + cell + " " + " ".join(fields[2:])
        elif fields[0][0] in "Xx" and any(re.match(r"sky130_fd_pr__[np]fet", f) for f in fields):
            model_at = next(i for i, f in enumerate(fields) if f.startswith("sky130_fd_pr__"))
            if model_at != 5:
                raise NetlistError(f"transistor without four nets: {line}")
            drain, gate, source, bulk = fields[1:5]
            params = {}
            for item in fields[6:]:
                if "=" not in item:
                    raise NetlistError(f"unreadable parameter {item!r} in: {line}")
                key, value = item.split("=", 1)
                key = key.lower()
                if key in ("ad", "as", "pd", "ps"):
                    try:
                        params[key] = float(value)
                    except ValueError as error:
                        raise NetlistError(f"unreadable {key} in: {line}") from error
                else:
                    params[key] = value
            if "w" not in params or "l" not in params:
                raise NetlistError(f"transistor without W or L: {line}")
            count = int(float(params.get("m", 1)))
            key = (fields[5], gate, bulk, params["w"], params["l"], frozenset((drain, source)))
            if key not in groups:
                groups[key] = {"drain": drain, "source": source, "nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
                order.append(key)
            group = groups[key]
            turned = drain != group["drain"]
            group["nf"] += count
            for side, other in (("d", "s"), ("s", "d")):
                into = other if turned else side
                group["a" + into] += count * params.get("a" + side, 0.0)
                group["p" + into] += count * params.get("p" + side, 0.0)
        elif fields[0].lower() == ".end":
            continue
        else:
            others.append(line)
    if header is None:
        raise NetlistError("no subcircuit")
    if not groups:
        raise NetlistError("no transistor")

    out = [f"* {cell}, fingers merged from the flat extraction", header]
    for number, key in enumerate(order):
        model, gate, bulk, width, length, _ = key
        group = groups[key]
        fingers = group["nf"]
        out.append(f"X{number} {group['drain']} {gate} {group['source']} {bulk} {model} "
                   f"ad={group['ad']:.6g} pd={group['pd']:.6g} as={group['as']:.6g} ps={group['ps']:.6g} "
                   f"w={fingers * float(width):.6g} l={length} nf={fingers}")
    out += [line for line in others if not line.startswith("*") and line.strip().lower() != ".ends"]
    out.append(".ends")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: python3 layout/fingers.py FLAT.spice MERGED.spice CELL", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as source:
            text = merge(source.read(), argv[3])
    except (OSError, NetlistError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as target:
        target.write(text)
    print(f"fingers: {argv[3]} with {text.count(chr(10) + 'X')} transistors and capacitors written to {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
