import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
SCHEMATICS = ["spice/csa_core.sp", "spice/csa_amp.sp", "spice/csa_feedback.sp", "spice/inj_cell.sp"]
PORTS = "det vcsa out rst hold vinj inj injb vdump ib vdda vssa".split()

# LAYERS
ACTIV, GATPOLY, CONT, NWELL, THICKOX = (1, 0), (5, 0), (6, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

# RULES AND PITCHES
GRID = 0.005
WIRE = 0.3  # Metal3 stubs and spines, Metal4 tracks
PAD = 0.4  # Metal2 to Metal4 landing pads, above the 0.144 um2 minimum area
PITCH = 0.7  # tracks and spines
MIN_APART = 0.65  # between the stubs of one row
GAP = 2.0  # between devices of a row
MAX_SEGMENT = 25.0  # longest rppd segment
LATCHUP_REACH = 15.0  # N+ diffusion to its nearest substrate tie: LU.b allows 20 um, 5 um kept in hand


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, x, y, bottom, top=3):
    """Vias from metal bottom up to metal top at one point, with a landing pad on each metal but the first."""
    if bottom > 1:
        square(cell, METAL[bottom], x, y, PAD)
    for level in range(bottom, top):
        square(cell, VIA[level], x, y, 0.19)
        square(cell, METAL[level + 1], x, y, PAD)


# NETLIST

def spice_lines(path):
    text = (ROOT / path).read_text()
    lines = []
    for raw in text.split("\n"):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits():
    subcircuits, inside = {}, None
    for path in SCHEMATICS:
        for line in spice_lines(path):
            words = line.split()
            if words[0].lower() == ".subckt":
                inside = words[1]
                subcircuits[inside] = (words[2:], [])
            elif words[0].lower() == ".ends":
                inside = None
            elif inside and words[0][0].lower() == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                subcircuits[inside][1].append((words[0], nodes[:-1], nodes[-1], params))
    return subcircuits


def flatten(subcircuits, name="csa_core", prefix="", outer=None):
    """Every kit device of the core, keyed by its path (xamp.xm1), on nets named as the extraction names them."""
    ports, elements = subcircuits[name]
    outer = outer or {port: port for port in ports}

    def net(node):
        return outer.get(node) or (prefix.replace(".", "_") + node)

    devices = {}
    for instance, nodes, model, params in elements:
        if model in subcircuits:
            inner = dict(zip(subcircuits[model][0], map(net, nodes)))
            devices.update(flatten(subcircuits, model, prefix + instance + ".", inner))
        elif model != "cparasitic":
            devices[prefix + instance] = (model, [net(node) for node in nodes], params)
    return devices


def microns(text):
    return float(text.rstrip("u"))


# KIT PCELLS
# Each PCell is made by its own KLayout process and cached in build/pcells, because the kit's library writes
# its preprocessed code to one fixed temporary file.

def pcell(library, name, **params):
    key = name + "".join(f"_{k}{v}" for k, v in sorted(params.items())).replace(".", "p")
    path = BUILD / "pcells" / f"{key}.gds"
    if not path.exists():
        path.parent.mkdir(parents=True, exist_ok=True)
        words = [name, str(path), *(f"{k}={v}" for k, v in params.items())]
        python = os.environ.get("KLAYOUT_PYTHON") or os.environ.get("PYTHON_EXE")
        if python:
            command = [python, str(ROOT / "layout" / "pcell.py"), *words]
        else:
            command = ["klayout", "-b", "-r", str(ROOT / "layout" / "pcell.py"), "-rd", "spec=" + " ".join(words)]
        subprocess.run(command, check=True, stdout=subprocess.DEVNULL)
    found = [cell for cell in library.cells if cell.name == key]
    if found:
        return found[0]
    cell = gdstk.read_gds(str(path)).cells[0]
    library.add(cell)
    return cell


def shapes_on(cell, layer):
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(set(boxes))


class Device:
    def __init__(self, name):
        self.cell = gdstk.Cell(name.replace(".", "_"))
        self.terminals = []  # (net, x, y), each a Metal3 pad that a stub leaves upwards

    def bbox(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x0, y0, x1, y1


# MOS WITH TAP, GATE BAR AND SOURCE AND DRAIN BARS

def mos(library, name, model, nets, w, l, ng):
    drain, gate, source, body = nets
    kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV"}[model]
    device = Device(name)
    core = pcell(library, kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
    device.cell.add(gdstk.Reference(core))
    width = max(x1 for _, _, x1, _ in shapes_on(core, ACTIV))
    height = w / ng
    stripes = [s for s in shapes_on(core, METAL[1]) if s[1] <= 0.001]
    fingers = shapes_on(core, GATPOLY)

    # terminals apart by MIN_APART even at L = 0.13 um
    levels = [height / 2, height / 2] if ng == 1 else [0.25 * height, 0.75 * height]
    reach = [(stripes[0][0] + stripes[0][2]) / 2, (stripes[1][0] + stripes[1][2]) / 2]
    if reach[1] - reach[0] < MIN_APART + 0.1:
        levels, reach[1] = [0.3 * height, 0.7 * height], reach[0] + MIN_APART + 0.1

    # gate bar
    left, right = fingers[0][0], fingers[-1][2]
    if right - left < 0.3:
        left, right = (left + right) / 2 - 0.15, (left + right) / 2 + 0.15
    box(device.cell, GATPOLY, left, height + 0.1, right, height + 0.56)
    for x0, _, x1, _ in fingers:
        centre = max(left + 0.15, min(right - 0.15, (x0 + x1) / 2))
        square(device.cell, CONT, centre, height + 0.37, 0.16)
    gate_x = max(width + 0.6, reach[1] + MIN_APART + 0.1)
    box(device.cell, METAL[1], left, height + 0.22, gate_x + 0.2, height + 0.52)
    stack(device.cell, gate_x, height + 0.37, 1)
    device.terminals.append((gate, gate_x, height + 0.37))

    # sources and drains
    for side, (net, level) in enumerate(zip((source, drain), levels)):
        own = stripes[side::2]
        for x0, _, x1, _ in own:
            centre = (x0 + x1) / 2
            square(device.cell, METAL[1], centre, level, 0.29 if height >= 0.5 else 0.31)  # M1.d on narrow devices
            square(device.cell, VIA[1], centre, level, 0.19)
        first = (own[0][0] + own[0][2]) / 2
        last = max((own[-1][0] + own[-1][2]) / 2, reach[side])
        box(device.cell, METAL[2], first - 0.2, level - 0.2, last + 0.2, level + 0.2)
        stack(device.cell, reach[side], level, 2)
        device.terminals.append((net, reach[side], level))

    # tap
    tap_height = max(0.78, height)
    if kind == "pmos":
        tap = pcell(library, "ntap1", w="1u", l=f"{tap_height:g}u")
        tap_x = -1.9
        box(device.cell, NWELL, tap_x - 0.24, -0.31, width + 0.31, max(height, tap_height) + 0.31)
    else:
        tap = pcell(library, "ptap1", w="0.78u", l=f"{tap_height:g}u")
        tap_x = -1.68 if kind == "nmos" else -2.0
    tap_width = max(x1 for _, _, x1, _ in shapes_on(tap, ACTIV))
    taps = [tap_x]
    # a second substrate tie on the right of a wide NMOS, so that no N+ diffusion lies over LATCHUP_REACH from a tie
    far = width - (tap_x + tap_width)
    if kind != "pmos" and far > LATCHUP_REACH:
        taps.append(max(far, gate_x + MIN_APART + 0.1 - tap_width / 2))
    for x in taps:
        device.cell.add(gdstk.Reference(tap, (x, 0)))
        stack(device.cell, x + tap_width / 2, tap_height / 2, 1)
        device.terminals.append((body, x + tap_width / 2, tap_height / 2))
    if kind == "nmosHV":
        box(device.cell, THICKOX, -0.27, -0.52, width + 0.27, height + 0.9)
    return device


# POLY RESISTORS AS SERIES SEGMENTS

def resistor(library, name, model, nets, w, l):
    count = 2 * math.ceil(l / MAX_SEGMENT / 2)
    length = round(l / count, 2)
    segment = pcell(library, model, w=f"{w:g}u", l=f"{length:g}u")
    device, pitch = Device(name), w + 1.0
    for n in range(count):
        device.cell.add(gdstk.Reference(segment, (n * pitch, 0)))
    for n in range(count - 1):
        y0, y1 = (length + 0.13, length + 0.43) if n % 2 == 0 else (-0.43, -0.13)
        box(device.cell, METAL[1], n * pitch + 0.02, y0, (n + 1) * pitch + w - 0.02, y1)
    for net, x in zip(nets[:2], (w / 2, (count - 1) * pitch + w / 2)):
        stack(device.cell, x, -0.28, 1)
        device.terminals.append((net, x, -0.28))
    return device


# CAP_CMIM

def capacitor(library, name, nets, w, l, levels=None):
    """Both plates come out above the upper edge, so that no stub runs under a plate, or, given two levels, out of
    the left edge on Metal4."""
    top, bottom = nets[:2]
    device = Device(name)
    device.cell.add(gdstk.Reference(pcell(library, "cmim", w=f"{w:g}u", l=f"{l:g}u")))
    if levels:
        bottom_y, top_y = levels
        box(device.cell, METAL[5], -1.6, bottom_y - 0.3, -0.3, bottom_y + 0.3)
        stack(device.cell, -1.2, bottom_y, 4, 5)
        box(device.cell, METAL[6], -3.85, -0.03, w + 0.03, l + 0.03)
        square(device.cell, VIA[5], -3.0, top_y, 0.42)
        square(device.cell, METAL[5], -3.0, top_y, 0.62)
        stack(device.cell, -3.0, top_y, 4, 5)
        device.terminals += [(bottom, -1.2, bottom_y), (top, -3.0, top_y)]
        return device
    bottom_x, top_x = 0.6, max(w - 1.2, 3.0)
    box(device.cell, METAL[5], bottom_x - 0.3, l + 0.3, bottom_x + 0.3, l + 1.6)
    stack(device.cell, bottom_x, l + 1.2, 3, 5)
    device.terminals.append((bottom, bottom_x, l + 1.2))
    # The PCell's top metal is inset on some sizes, so one rectangle replaces it, as the 7.5 um cell draws it.
    box(device.cell, METAL[6], -0.03, -0.03, w + 0.03, l + 3.85)
    square(device.cell, VIA[5], top_x, l + 3.0, 0.42)
    square(device.cell, METAL[5], top_x, l + 3.0, 0.62)
    stack(device.cell, top_x, l + 3.0, 3, 5)
    device.terminals.append((top, top_x, l + 3.0))
    return device


def build(devices, library, name, split=False, levels=None):
    model, nets, params = devices[name]
    if model.startswith("sg13_"):
        w, l, ng = microns(params["w"]), microns(params["l"]), int(params.get("ng", 1))
        if split:
            w, ng = w / 2, ng // 2
        if name.endswith("dummy"):
            nets = [nets[3]] * 4
            w, ng = w / ng, 1
        return mos(library, name, model, nets, w, l, ng)
    if model in ("rppd", "rhigh"):
        return resistor(library, name, model, nets, microns(params["w"]), microns(params["l"]))
    if model == "cap_cmim":
        return capacitor(library, name, nets, microns(params["w"]), microns(params["l"]), levels)
    raise SystemExit(f"{name}: no drawing for {model}")


# FLOORPLAN
# Rows from the bottom up. The input pair is split into halves in ABBA order between dummies, and each
# half is drawn as its own device, which LVS merges back.

ROWS = [
    ["xamp.xmon", "xamp.xrz", "xamp.xmnc2", "xamp.xmabn", "xamp.xcpn", "xamp.xcc", "xamp.xcmp", "xamp.xmnc1",
     "xamp.xmn1", "xamp.xmn2", "xamp.xmran", "xamp.xmron"],
    ["xamp.xmop", "xamp.xmabp", "xamp.xmpc2", "xamp.xmpc1", "xamp.xmrap", "xamp.xmrop", "xamp.xccp", "xamp.xccn"],
    ["xfeedback.xmrst", "xfeedback.xcf", "xfeedback.xmfb", "xamp.xmk1", "xamp.xmk2", "xamp.xm1.dummy", "xamp.xm1.a",
     "xamp.xm2.a", "xamp.xm2.b", "xamp.xm1.b", "xamp.xm2.dummy", "xinject.xmin", "xinject.xmdump", "xinject.xmout",
     "xchold", "xmhold"],
    ["xamp.xrs1", "xamp.xmp1", "xamp.xmcl1", "xamp.xmcl2", "xamp.xmp2", "xamp.xrs2", "xamp.xmt"],
    ["xamp.xmb0", "xamp.xmb1", "xamp.xmb1c", "xamp.xmb2", "xamp.xmcb", "xamp.xmcbm", "xamp.xmcn", "xamp.xmkd",
     "xamp.xmpd", "xamp.xmb3", "xamp.xmb4", "xamp.xmbg", "xamp.xmgc", "xamp.xmb6", "xamp.xmkick", "xamp.xmb7"],
    ["xamp.xrpd", "xamp.xrb3", "xamp.xrb4", "xamp.xrgs", "xamp.xrga", "xamp.xrb6", "xamp.xrb7", "xamp.xrgf", "xamp.xrk",
     "xamp.xrckf"],
]

# The two bias capacitors sit over the bias rows, with their quiet plates (vdda, vssa) facing the devices. Each
# is given its row, its x and the levels of its two plate wires, which must fall in that row's band.
ABOVE = {
    "xamp.xcpb": (4, 6.0, (1.0, 3.0)),
    "xamp.xcck": (4, 64.0, (5.0, 7.0)),
}


def expand(devices):
    for pair in ("xamp.xm1", "xamp.xm2"):
        for half in ("a", "b", "dummy"):
            devices[f"{pair}.{half}"] = devices[pair]
        del devices[pair]
    return devices


def place(library, devices):
    """Device cells in rows, and each row's terminals in core coordinates."""
    drawn, rows = {}, []
    placed = {name for row in ROWS for name in row} | set(ABOVE)
    if missing := set(devices) - placed:
        raise SystemExit(f"devices with no place: {sorted(missing)}")
    for row in ROWS:
        built = [(name, build(devices, library, name, name.endswith((".a", ".b")))) for name in row]
        rows.append(built)
        drawn.update(built)
    above = [(name, build(devices, library, name, levels=levels), spot) for name, (*spot, levels) in ABOVE.items()]
    drawn.update((name, device) for name, device, _ in above)
    return drawn, rows, above


# The input node has the ground track beside it, and the output is kept away from both inputs. The nodes of the
# signal path get an empty track or spine on each side, which lowers their coupling to long neighbours. The
# injection mirror's drain takes the lowest free track, so that its stubs run short beside the stubs of the
# steering gates, which swing to vddh.
FIRST, LAST = ["det", "vssa", "ref", "xinject_drain"], ["out"]
SIGNAL = {"det", "ref", "out", "xamp_f1", "xamp_f2", "xamp_xp", "xamp_xn", "xamp_c1", "xamp_c2", "xamp_tail",
          "xamp_outz", "xamp_d1", "xamp_n1", "xamp_n2", "xinject_drain"}


def order(net, x=0.0):
    if net in FIRST:
        return (0, FIRST.index(net), x)
    return (2 if net in LAST else 1, 0, x)


def label(top, net, x, y, metal=3):
    number = METAL[metal][0]
    square(top, (number, 2), x, y, PAD)
    top.add(gdstk.Label(net, (x, y), layer=number, texttype=25))


def slots(nets):
    """Track or spine numbers from 1, leaving one free beside every signal node."""
    found, slot, previous = [], 0, False
    for net in nets:
        slot += 2 if (net in SIGNAL or previous) and found else 1
        found.append(slot)
        previous = net in SIGNAL
    return found


def spine_places(nets, rows_of, terminals, blocked):
    """A Metal5 spine for each signal node that spans rows, at the mean of its terminals but clear of the
    capacitors in the rows that it crosses and of the other spines."""
    places = {}
    for net in nets:
        xs = [x for n, x, _ in terminals if n == net]
        wanted = snap(sum(xs) / len(xs))
        crossed = range(min(rows_of[net]) + 1, max(rows_of[net]) + 1)
        keep_out = [(x0 - 1.0, x1 + 1.0) for row in crossed for x0, x1 in blocked[row]]
        keep_out += [(x - 2 * PITCH, x + 2 * PITCH) for x in places.values()]
        keep_out += [(x - MIN_APART - 0.05, x + MIN_APART + 0.05) for x in xs]  # no notch between pads on a track
        for step in range(2000):
            x = wanted + (step + 1) // 2 * GRID * 20 * (1 if step % 2 else -1)
            if x > 1.0 and not any(a < x < b for a, b in keep_out):
                places[net] = x
                break
    return places


def route(top, rows, above):
    """Metal3 stubs up from every terminal to a Metal4 track of its net in the channel above the row. A net that
    spans rows has a Metal5 spine among its devices if it is a signal node, and a Metal3 spine left of the rows
    otherwise."""
    rows_of = {}
    for n, row in enumerate(rows):
        for _, device in row:
            for net, *_ in device.terminals:
                rows_of.setdefault(net, set()).add(n)
    for _, device, _ in above:
        for net, *_ in device.terminals:
            rows_of.setdefault(net, set()).add(-1)
    spanning = [net for net, found in rows_of.items() if len(found) > 1]
    spined = sorted((net for net in spanning if net not in SIGNAL), key=order)
    spine_x = dict(zip(spined, [-PITCH * slot for slot in slots(spined)]))

    # placement, and the levels of every channel
    start = 2.0
    y, bases, channels, terminals, blocked = 0.0, [], [], [], []
    for row in rows:
        # devices hang from the top of the row, which keeps their stubs short
        x, found, capacitors = start, [], []
        base = y
        bases.append(base)
        y = base + max(device.bbox()[3] - device.bbox()[1] for _, device in row)
        for name, device in row:
            x0, y0, x1, y1 = device.bbox()
            offset = (x - x0, y - y1)
            top.add(gdstk.Reference(device.cell, offset))
            found += [(net, tx + offset[0], ty + offset[1]) for net, tx, ty in device.terminals]
            if any(ref.cell.name.startswith("cmim") for ref in device.cell.references):
                capacitors.append((x, x + x1 - x0))
            x += x1 - x0 + GAP
        found.sort(key=lambda terminal: terminal[1])
        for (_, a, _), (_, b, _) in zip(found, found[1:]):
            if b - a < MIN_APART - 1e-6:
                raise SystemExit(f"terminals at x = {a:.3f} and {b:.3f} are too close for their stubs")
        nets = sorted({net for net, *_ in found}, key=lambda net: order(net, min(tx for n, tx, _ in found if n == net)))
        levels = {net: y + 1.2 + (slot - 1) * PITCH for net, slot in zip(nets, slots(nets))}
        channels.append((found, levels))
        terminals += found
        blocked.append(capacitors)
        y = max(levels.values()) + 1.0 + PITCH
    signal_x = spine_places(sorted(net for net in spanning if net in SIGNAL), rows_of, terminals, blocked)

    # tracks and stubs
    tracks = {}
    for found, levels in channels:
        for net, level in levels.items():
            xs = [tx for n, tx, _ in found if n == net]
            reach = xs + [spine_x.get(net, signal_x.get(net, xs[0]))]
            box(top, METAL[4], min(reach) - PAD / 2, level - WIRE / 2, max(reach) + PAD / 2, level + WIRE / 2)
            for tx, ty in [(tx, ty) for n, tx, ty in found if n == net]:
                box(top, METAL[3], tx - WIRE / 2, ty, tx + WIRE / 2, level)
                stack(top, tx, level, 3, 4)
            if net in spine_x:
                stack(top, spine_x[net], level, 3, 4)
            elif net in signal_x:
                stack(top, signal_x[net], level, 4, 5)
            elif net in PORTS:
                label(top, net, min(xs), level)
            tracks.setdefault(net, []).append(level)

    # capacitors over the bias rows, wired on Metal4 across a row band to their spines
    for _, device, (row, x) in above:
        offset = (x, bases[row])
        top.add(gdstk.Reference(device.cell, offset))
        for net, tx, ty in device.terminals:
            level = ty + offset[1]
            box(top, METAL[4], spine_x[net] - PAD / 2, level - WIRE / 2, tx + offset[0], level + WIRE / 2)
            stack(top, spine_x[net], level, 3, 4)
            tracks[net].append(level)

    for metal, places in ((3, spine_x), (5, signal_x)):
        for net, x in places.items():
            levels = tracks[net]
            box(top, METAL[metal], x - WIRE / 2, min(levels) - PAD / 2, x + WIRE / 2, max(levels) + PAD / 2)
            if net in PORTS:
                label(top, net, x, min(levels), 3 if metal == 3 else 4)
    if missing := set(PORTS) - set(rows_of):
        raise SystemExit(f"ports with no device: {sorted(missing)}")


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else BUILD / "gds" / "csa_core.gds")
    library = gdstk.Library("csa_core", unit=1e-6, precision=1e-9)
    devices = expand(flatten(read_subcircuits()))
    drawn, rows, above = place(library, devices)
    top = gdstk.Cell("csa_core")
    route(top, rows, above)
    for device in drawn.values():
        library.add(device.cell)
    library.add(top)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(drawn)} devices")


if __name__ == "__main__":
    main()
