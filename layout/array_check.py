#!/usr/bin/env python3
import math
import os
import re
import sys
from collections import Counter, namedtuple

import klayout.db as db

CELLS = 8
TOP = "dac_array"

# A dummy has cell None and side None. side is the direction from gate to drain.
Segment = namedtuple("Segment", "x y cell side")

# SKY130 GDS LAYERS
POLYGON_LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44),
}
TEXT_LAYERS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
STACK = ["licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3"]

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class LayoutError(Exception):
    pass


# EXTRACTION
def extract_segments(path):
    if not os.path.isfile(path):
        raise LayoutError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path} cannot be read: {error}")
    tops = [cell for cell in layout.top_cells() if cell.name == TOP]
    if not tops:
        raise LayoutError(f"{path} has no top cell {TOP}")
    top = tops[0]
    layout.flatten(top.cell_index(), -1, True)

    netlist_maker = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: netlist_maker.make_polygon_layer(layout.layer(*number), name)
              for name, number in POLYGON_LAYERS.items()}
    texts = {name: netlist_maker.make_text_layer(layout.layer(*number), name + "_text")
             for name, number in TEXT_LAYERS.items()}

    ndiff = (layers["diff"] & layers["nsdm"]) - layers["nwell"]
    gate = ndiff & layers["poly"]
    source_drain = ndiff - layers["poly"]
    netlist_maker.register(gate, "gate")
    netlist_maker.register(source_drain, "source_drain")
    netlist_maker.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"),
                                  {"SD": source_drain, "G": gate, "P": layers["poly"]})

    conductors = [source_drain, layers["poly"], layers["tap"]] + [layers[name] for name in STACK]
    for conductor in conductors:
        netlist_maker.connect(conductor)
    for lower in (source_drain, layers["poly"], layers["tap"]):
        netlist_maker.connect(lower, layers["licon"])
    for lower, upper in zip(STACK, STACK[1:]):
        netlist_maker.connect(layers[lower], layers[upper])
    for name, text in texts.items():
        netlist_maker.connect(layers[name], text)
    netlist_maker.extract_netlist()

    circuit = netlist_maker.netlist().circuit_by_name(TOP)
    if circuit is None:
        raise LayoutError(f"no circuit {TOP} was extracted from {path}")
    segments = [segment_of(device, netlist_maker) for device in circuit.each_device()]
    if not segments:
        raise LayoutError(f"{path} holds no nfet")
    return segments


def segment_of(device, netlist_maker):
    nets = {}
    for terminal in device.device_class().terminal_definitions():
        net = device.net_for_terminal(terminal.id())
        nets[terminal.name] = net.name if net is not None and net.name else None
    x, y = device.trans.disp.x, device.trans.disp.y
    place = f"segment at ({x:.3f}, {y:.3f}) um"
    if set(nets.values()) == {"vss"}:
        return Segment(x, y, None, None)
    if nets["G"] != "vbn":
        raise LayoutError(f"{place} has its gate on {nets['G']}")
    drains = [name for name in ("S", "D") if re.fullmatch(r"d[0-9]+", nets[name] or "")]
    if len(drains) != 1 or nets[{"S": "D", "D": "S"}[drains[0]]] != "vss":
        raise LayoutError(f"{place} connects {nets['S']} and {nets['D']}, not one drain and vss")
    cell = int(nets[drains[0]][1:])
    if cell >= CELLS:
        raise LayoutError(f"{place} drives a drain d{cell} that the array does not have")

    shapes = Counter()
    net = device.net_for_terminal(device.device_class().terminal_id(drains[0]))
    for reference in net.each_terminal():
        if reference.device().id() == device.id() and reference.terminal_id() == device.device_class().terminal_id(drains[0]):
            for region in netlist_maker.shapes_of_terminal(reference).values():
                box = region.bbox().to_dtype(netlist_maker.internal_layout().dbu)
                shapes["x"] += box.center().x
                shapes["y"] += box.center().y
                shapes["count"] += 1
    if not shapes["count"]:
        raise LayoutError(f"{place} has no drain geometry")
    dx = shapes["x"] / shapes["count"] - x
    dy = shapes["y"] / shapes["count"] - y
    if abs(dx) >= abs(dy):
        side = "+x" if dx > 0 else "-x"
    else:
        side = "+y" if dy > 0 else "-y"
    return Segment(x, y, cell, side)


# FIGURES
def active(segments):
    found = [segment for segment in segments if segment.cell is not None]
    if not found:
        raise LayoutError("the layout has no active segment")
    return found


def array_centre(segments):
    units = active(segments)
    xs = [segment.x for segment in units]
    ys = [segment.y for segment in units]
    return (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2


def centroid_offsets(segments):
    centre_x, centre_y = array_centre(segments)
    offsets = {}
    for cell in range(CELLS):
        members = [segment for segment in segments if segment.cell == cell]
        if not members:
            raise LayoutError(f"cell {cell} has no segment")
        x = sum(segment.x for segment in members) / len(members)
        y = sum(segment.y for segment in members) / len(members)
        offsets[cell] = math.hypot(x - centre_x, y - centre_y)
    return offsets


def orientation_misfits(segments):
    sides = Counter(segment.side for segment in active(segments))
    return sum(sides.values()) - sides.most_common(1)[0][1]


def distinct(values, tolerance):
    found = []
    for value in sorted(values):
        if not found or value - found[-1] > tolerance:
            found.append(value)
    return found


def missing_dummies(segments, tolerance=0.5):
    units = active(segments)
    xs = distinct([segment.x for segment in units], tolerance)
    ys = distinct([segment.y for segment in units], tolerance)
    if len(xs) < 2 or len(ys) < 2:
        raise LayoutError("the active segments do not form an array of two rows and two columns or more")
    pitch_x = min(b - a for a, b in zip(xs, xs[1:]))
    pitch_y = min(b - a for a, b in zip(ys, ys[1:]))
    ring_xs = [xs[0] - pitch_x] + xs + [xs[-1] + pitch_x]
    ring = [(x, ys[0] - pitch_y) for x in ring_xs] + [(x, ys[-1] + pitch_y) for x in ring_xs]
    ring += [(xs[0] - pitch_x, y) for y in ys] + [(xs[-1] + pitch_x, y) for y in ys]
    dummies = [segment for segment in segments if segment.cell is None]
    return sum(1 for x, y in ring
               if not any(abs(dummy.x - x) < tolerance and abs(dummy.y - y) < tolerance for dummy in dummies))


# DRAIN CAPACITANCE
def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", word)
    if not match:
        raise LayoutError(f"'{word}' is not a number")
    suffix = match.group(2).lower()
    if not suffix:
        return float(match.group(1))
    for name in ("meg", suffix[:1]):
        if suffix.startswith(name) and name in SCALE:
            return float(match.group(1)) * SCALE[name]
    raise LayoutError(f"'{word}' has an unknown scale")


def drain_capacitance(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    totals = {f"d{cell}": 0.0 for cell in range(CELLS)}
    inside = found = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == TOP
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) < 4:
                raise LayoutError(f"capacitor line '{line}' is incomplete")
            value = spice_number(words[3])
            for node in words[1:3]:
                if node in totals:
                    totals[node] += value
    if not found:
        raise LayoutError(f"the netlist has no subcircuit {TOP}")
    empty = [name for name, value in totals.items() if value <= 0]
    if empty:
        raise LayoutError(f"no extracted capacitance on {', '.join(empty)}")
    return totals


def spread_pct(values):
    values = list(values)
    mean = sum(values) / len(values)
    return (max(values) - min(values)) / mean * 100


def main(arguments):
    if len(arguments) not in (1, 2):
        raise LayoutError("usage: array_check.py LAYOUT.gds [EXTRACTED.spice]")
    netlist = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not os.path.isfile(netlist):
        raise LayoutError(f"extracted netlist {netlist} does not exist")
    segments = extract_segments(arguments[0])
    with open(netlist) as handle:
        capacitance = drain_capacitance(handle.read())

    offsets = centroid_offsets(segments)
    figures = {
        "segments": len(active(segments)),
        "dummies": len(segments) - len(active(segments)),
        "centroid_offset_um": round(max(offsets.values()), 3),
        "orientation_misfits": orientation_misfits(segments),
        "missing_dummies": missing_dummies(segments),
        "drain_cap_spread_pct": spread_pct(capacitance.values()),
    }
    figures.update({f"drain_cap_{name}_ff": round(value * 1e15, 3) for name, value in capacitance.items()})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except LayoutError as error:
        print(f"array_check: {error}", file=sys.stderr)
        sys.exit(1)
