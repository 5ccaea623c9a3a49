# ------------------------------------------------------------------------------
# devices.py    Terminal nets of sg13_lv devices in a hierarchy
# ------------------------------------------------------------------------------

import itertools
import re

import numpy as np

from windoubler import measure

MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos")
PSP = MOSFETS + ("sg13_hv_nmos", "sg13_hv_pmos")


def subcircuits(texts):
    """Ports and instance lines of every subcircuit in the given SPICE texts."""
    cells = {}
    for text in texts:
        text = re.sub(r"\n\+", " ", text.lower())
        for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text, re.M | re.S):
            name = match.group(1)
            ports = [word for word in match.group(2).split()
                     if "=" not in word and word != "params:"]
            lines = [line.split() for line in match.group(3).splitlines()
                     if line.strip() and line.split()[0][0] == "x"]
            cells[name] = (ports, lines)
    return cells


def _instance_cell(fields):
    plain = [word for word in fields[1:] if "=" not in word]
    if not plain:
        return None, []
    return plain[-1], plain[:-1]


def lv_devices(cells, top, path, nets, targets, owner=None):
    """Device name -> (cell, its four nets as vectors), for devices inside target cells.

    top is the subcircuit at path (for example core at xcore), and nets maps
    its ports to the vectors of the deck. A device belongs to the first target
    cell on its way down.
    """
    if top not in cells:
        raise measure.MeasureError(f"no subcircuit {top}")
    ports, lines = cells[top]
    if len(ports) != len(nets):
        raise measure.MeasureError(f"{top}: {len(nets)} nets for {len(ports)} ports")
    mapping = dict(zip(ports, nets))
    owner = owner or (top if top in targets else None)

    def vector(net):
        if net in mapping:
            return mapping[net]
        if net in ("0", "gnd"):
            return "0"
        return f"{path}.{net}"

    found = {}
    for fields in lines:
        cell, connections = _instance_cell(fields)
        if cell in MOSFETS:
            if owner and len(connections) >= 4:
                found[f"{path}.{fields[0]}"] = (owner, [vector(net) for net in connections[:4]])
        elif cell in cells:
            found.update(lv_devices(cells, cell, f"{path}.{fields[0]}",
                                    [vector(net) for net in connections], targets, owner))
    return found


def mosfet_count(cells, top):
    """PSP MOSFET instances below top, every level expanded."""
    if top not in cells:
        raise measure.MeasureError(f"no subcircuit {top}")
    total = 0
    for fields in cells[top][1]:
        cell, _ = _instance_cell(fields)
        if cell in PSP:
            total += 1
        elif cell in cells:
            total += mosfet_count(cells, cell)
    return total


def peak_by_cell(data, devices):
    """Largest voltage between any two terminals of each cell's devices, over the run."""
    peaks = {}
    for name, (cell, terminals) in devices.items():
        waves = []
        for net in terminals:
            if net == "0":
                waves.append(np.zeros_like(data["time"]))
            elif f"v({net})" in data:
                waves.append(data[f"v({net})"])
            else:
                raise measure.MeasureError(f"{name}: no vector v({net})")
        peak = max(float(np.max(np.abs(a - b))) for a, b in itertools.combinations(waves, 2))
        if peak > peaks.get(cell, (-1.0, ""))[0]:
            peaks[cell] = (peak, name)
    return peaks
