"""Device-voltage monitor of the samplers' bootstrapped switches: python3 -m dipsha.stress OUT.

Writes an include file for the sine bench that saves the nodes of every sampler MOSFET with a
terminal on a bootstrapped node (the boosted gate or a plate of the boost capacitor of S1, S2 or
S3) and, after the run, prints the largest |Vgs|, |Vgd| and |Vds| of those devices as vstress_v.
The nodes are resolved through the hand-written levels above, so that a port of the sampler is
probed under the name of the net that it reaches.
"""

import re
import sys

LEVELS = ["spice/dipsha.sp", "spice/dipsha_sha.sp"]
SAMPLER = "build/dipsha_sampler.spice"
TOP = ("xdut", "dipsha")
BOOTSTRAP = re.compile(r"s[123][gtb][pn]")
PATHS = ["xsha", "xsignal"]


def logical_lines(path):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in open(path):
        line = raw.rstrip("\n")
        if line.startswith("**.subckt") or line.startswith("**.ends"):
            line = line[2:]
        elif line.startswith("*+"):
            line = line[1:]
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(paths):
    """Ports and instances (name, nodes, cell) of each subcircuit in the files."""
    found = {}
    current = None
    for path in paths:
        for line in logical_lines(path):
            words = line.split()
            if words[0].lower() == ".subckt":
                current = found.setdefault(words[1], {"ports": words[2:], "instances": []})
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "xX":
                nodes = [word for word in words[1:] if "=" not in word]
                current["instances"].append((words[0].lower(), nodes[:-1], nodes[-1]))
    return found


def resolve(cells, chain, net):
    """Global name of `net` inside the instance chain [(instance, cell), ...] below the top."""
    for depth in range(len(chain) - 1, -1, -1):
        instance, cell = chain[depth]
        ports = cells[cell]["ports"]
        if net not in ports:
            return ".".join(name for name, _ in chain[:depth + 1]) + "." + net
        parent_nodes = chain_nodes(cells, chain, depth)
        net = parent_nodes[ports.index(net)]
    return net


def chain_nodes(cells, chain, depth):
    """Nodes that the parent of chain[depth] connects to it."""
    instance, cell = chain[depth]
    if depth == 0:
        return TOP_NODES
    parent = chain[depth - 1][1]
    for name, nodes, child in cells[parent]["instances"]:
        if name == instance and child == cell:
            return nodes
    raise SystemExit(f"stress: {instance} of {cell} not found in {parent}")


TOP_NODES = "vinp vinn voutp voutn vcm iref ck rst_n trim_x trim_y chy ready vdd 0".split()


def probe(net):
    return "0" if net == "0" else f"v({net})"


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m dipsha.stress OUT", file=sys.stderr)
        return 2
    cells = subcircuits(LEVELS + [SAMPLER])
    if "dipsha_sampler" not in cells:
        print(f"stress: no dipsha_sampler in {SAMPLER}", file=sys.stderr)
        return 1
    chain = [TOP, ("xsha", "dipsha_sha"), ("xsignal", "dipsha_signal")]
    pairs = {}
    for sampler in ("xsx", "xsy"):
        full = chain + [(sampler, "dipsha_sampler")]
        for line in logical_lines(SAMPLER):
            words = line.split()
            if (words[0][0] in "xX" and re.search(r"sky130_fd_pr__[np]fet", line)
                    and any(BOOTSTRAP.fullmatch(net) for net in words[1:4])):
                drain, gate, source = (probe(resolve(cells, full, net)) for net in words[1:4])
                label = f"{sampler}.{words[0].lower()}"
                for pair, terminals in [((gate, source), "gs"), ((gate, drain), "gd"), ((drain, source), "ds")]:
                    pairs.setdefault(tuple(sorted(pair)), f"{label}.{terminals}")
    nodes = sorted({node for pair in pairs for node in pair if node != "0"})
    with open(argv[1], "w") as out:
        out.write("* sampler device voltages, written by python3 -m dipsha.stress\n")
        for node in sorted(set(nodes) | {"vdd"}):
            out.write(f".save {node}\n")
        out.write(".control\nlet vstress_v = 0\nset vstress_at = none\n")
        for (first, second), label in sorted(pairs.items()):
            out.write(f"let across = vecmax(abs({first} - {second}))\n")
            out.write(f"if across > vstress_v\n  let vstress_v = across\n  set vstress_at = {label}\nend\n")
        out.write("print vstress_v\necho \"largest device voltage across $vstress_at\"\n")
        out.write("let vstress_margin_v = vecmin(v(vdd)) - vstress_v\nprint vstress_margin_v\n.endc\n")
    print(f"stress: {len(pairs)} device terminal pairs on {len(nodes)} nodes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
