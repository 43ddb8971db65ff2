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
    for _, collector, emitter in npn_devices(cells, cell, path, nets):
        yield collector, emitter


def npn_devices(cells, cell, path, nets):
    """Yield (device, collector, emitter) ngspice names of every npn13G2 below cell."""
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
            yield f"{path}.{instance}", name(nodes[0]), name(nodes[2])
        elif model in cells:
            yield from npn_devices(cells, model, f"{path}.{instance}", [name(node) for node in nodes])


def unique_pairs(cell, instance, nets):
    return [pair for pair, _ in unique_devices(cell, instance, nets)]


def unique_devices(cell, instance, nets):
    """Every distinct (collector, emitter) pair with the first npn found on it."""
    cells = read_cells()
    seen, found = set(), []
    for device, collector, emitter in npn_devices(cells, cell, instance, nets):
        pair = (collector, emitter)
        if pair not in seen and collector != emitter:
            seen.add(pair)
            found.append((pair, device))
    return found


def highest_device_lines(devices, vector="vce", highest="vce_max_v", chunk=100, label="highest VCE", names=True):
    """Control lines that echo the device of the largest entry of vector, whose entry k
    belongs to devices[k], after label. ngspice expands at most about a thousand words of
    one list variable, so the names go in lists of chunk, which a later call on the same
    devices can leave out (names=False)."""
    lines = ["* name the npn at the highest VCE"]
    if names:
        for index, start in enumerate(range(0, len(devices), chunk)):
            lines.append(f"set vce_devices{index} = ( " + " ".join(devices[start:start + chunk]) + " )")
    lines += [
        "let index = 0",
        "let hit = 0",
        f"repeat {len(devices)}",
        f"  if {vector}[index] >= {highest}",
        "    let hit = index",
        "  end",
        "  let index = index + 1",
        "end",
        f"let chunk = floor(hit / {chunk})",
        f"let slot = hit - {chunk} * chunk + 1",
    ]
    for index in range((len(devices) + chunk - 1) // chunk):
        lines += [f"if chunk = {index}", f'  echo "{label} at $vce_devices{index}[$&slot]"', "end"]
    return lines


if __name__ == "__main__":
    cell, instance, *nets = sys.argv[1:]
    for collector, emitter in unique_pairs(cell, instance, nets):
        print(collector, emitter)
