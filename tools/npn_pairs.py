#!/usr/bin/env python3
"""List the collector-emitter node pairs of every npn13G2 under a cell, as ngspice names."""
import re
import sys
from pathlib import Path

SPICE = Path(__file__).resolve().parent.parent / "spice"


def read_cells(folder=SPICE):
    cells = {}
    for path in sorted(folder.glob("*.spice")):
        lines, current = [], None
        for raw in path.read_text().splitlines():
            line = re.sub(r"\s+(\$\s|;).*", "", raw.strip())
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = cells.setdefault(words[1].lower(), {"ports": [p.lower() for p in ports], "instances": []})
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "xX":
                nodes = [word.lower() for word in words[1:] if "=" not in word]
                current["instances"].append((words[0].lower(), nodes[:-1], nodes[-1]))
    return cells


def npn_pairs(cells, cell, path, nets):
    """Yield (collector, emitter) ngspice node names of every npn13G2 below cell."""
    definition = cells[cell]
    binding = dict(zip(definition["ports"], nets))

    def name(node):
        if node in binding:
            return binding[node]
        if node in ("0", "gnd"):
            return "0"
        return f"{path}.{node}"

    for instance, nodes, model in definition["instances"]:
        if model == "npn13g2":
            yield name(nodes[0]), name(nodes[2])
        elif model in cells:
            yield from npn_pairs(cells, model, f"{path}.{instance}", [name(node) for node in nodes])


def unique_pairs(cell, instance, nets):
    cells = read_cells()
    seen, pairs = set(), []
    for pair in npn_pairs(cells, cell, instance, nets):
        if pair not in seen and pair[0] != pair[1]:
            seen.add(pair)
            pairs.append(pair)
    return pairs


if __name__ == "__main__":
    cell, instance, *nets = sys.argv[1:]
    for collector, emitter in unique_pairs(cell, instance, nets):
        print(collector, emitter)
