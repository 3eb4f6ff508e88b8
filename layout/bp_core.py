import math
import os
import re
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(kit, "python"), os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
output = os.path.join(root, "build", "gds", "bp_core.gds")

layers = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0),
    "m3pin": (30, 2), "m3text": (30, 25),
}


# netlist reader

def read_cells(names):
    cells = {}
    for name in names:
        with open(os.path.join(root, "circuits", name + ".sp")) as f:
            lines = f.read().splitlines()
        current = None
        for line in lines:
            fields = line.split()
            if not fields or line.startswith("*"):
                continue
            if fields[0].lower() == ".subckt":
                current = cells[fields[1]] = {"ports": fields[2:], "parts": []}
            elif fields[0].lower() == ".ends":
                current = None
            elif current is not None and fields[0].lower().startswith("x"):
                params = dict(re.findall(r"(\w+)=(\S+)", line))
                nodes = [x for x in fields[1:] if "=" not in x]
                current["parts"].append({"name": fields[0], "nets": nodes[:-1], "model": nodes[-1], "params": params})
            elif current is not None:
                raise SystemExit(f"{name}.sp: line not understood: {line}")
    return cells


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([unm]?)", text)
    if not match:
        raise SystemExit(f"size not understood: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def body_drawn(model, body):
    # every nmos sits in the substrate, since no isolated p-well is drawn; every pmos column has a
    # well of its own, whose taps go to the body that the column's devices share (see column)
    return body == "vss" if model.endswith("nmos") else True


cells = read_cells(["bp_core", "ota", "ota_g1"])
core = cells["bp_core"]
mosfets, capacitors = [], []
for part in core["parts"]:
    if part["model"] in cells:
        block = cells[part["model"]]
        netmap = dict(zip(block["ports"], part["nets"]))
        for device in block["parts"]:
            if device["model"] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
                raise SystemExit(f"{part['model']}: unexpected device {device['name']}")
            d, g, s, b = [netmap.get(n, f"{part['name']}_{n}") for n in device["nets"]]
            w = microns(device["params"]["w"])
            if set(device["params"]) != {"w", "l"} or not body_drawn(device["model"], b):
                raise SystemExit(f"{part['name']}.{device['name']}: only w and l, and an nmos body on vss, are drawn")

            # the PCell leaves out the contacts of a narrow finger that is off the 10 nm grid
            if w < 0.3 and abs(w * 100 - round(w * 100)) > 1e-6:
                raise SystemExit(f"{part['name']}.{device['name']}: w={w} um can't be drawn by the kit's PCell")
            mosfets.append({"block": part["name"], "name": device["name"], "pmos": device["model"].endswith("pmos"),
                            "w": w, "l": microns(device["params"]["l"]),
                            "d": d, "g": g, "s": s, "b": b})
    elif part["model"] in ("sg13_lv_nmos", "sg13_lv_pmos"):
        d, g, s, b = part["nets"]
        if set(part["params"]) != {"w", "l"} or not body_drawn(part["model"], b):
            raise SystemExit(f"bp_core.{part['name']}: only w and l, and an nmos body on vss, are drawn")
        mosfets.append({"block": "bp_core", "name": part["name"], "pmos": part["model"].endswith("pmos"),
                        "w": microns(part["params"]["w"]), "l": microns(part["params"]["l"]), "d": d, "g": g, "s": s, "b": b})
    elif part["model"] == "cap_cmim":
        capacitors.append({"name": part["name"], "top": part["nets"][0], "bottom": part["nets"][1],
                           "w": microns(part["params"]["w"]), "l": microns(part["params"]["l"])})
    else:
        raise SystemExit(f"bp_core: no layout for {part['name']} ({part['model']})")


# drawing helpers

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("bp_core")
index = {key: layout.layer(*value) for key, value in layers.items()}
pcells = {}


def box(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        if cell is None:
            raise SystemExit(f"the kit has no PCell {name}")
        pcells[key] = cell
    return pcells[key]


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def shapes_of(cell, layer):
    found = []
    for shape in cell.shapes(index[layer]).each():
        found.append(shape.dbbox())
    return sorted(found, key=lambda b: b.left)


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


# device columns

bus_pitch = 0.8
bus_width = 0.3
buses = {}


def add_bus(net, x, y_high):
    buses.setdefault(net, []).append((x, y_high))


max_tap_distance = 20.0
taps = {"ptap1": [], "ntap1": []}
diffusions = []


def box_distance(box_of_tap, x, y):
    dx = max(box_of_tap.left - x, 0.0, x - box_of_tap.right)
    dy = max(box_of_tap.bottom - y, 0.0, y - box_of_tap.top)
    return math.hypot(dx, dy)


# one device a row, source buses on the left, drain buses on the right, gate pads above each gate or beside a short one
# a mirrored column has its sources on the right, so that a net shared with the next column stays short,
# and a diode column puts its gate pads at the drain end for the same reason
def column(x0, rows, tap_every, mirrored=False, gate_near_drain=False):
    placed = []
    y = 0.0
    count = 0
    is_pmos = rows[0]["pmos"]
    # the taps of a column tie its well or substrate to the body that its devices share
    rail = rows[0]["b"]
    if any(device["b"] != rail or device["pmos"] != is_pmos for device in rows):
        raise SystemExit(f"column of {rows[0]['name']}: devices of one column share their kind and body")
    for device in rows:
        if count and count % tap_every == 0:
            placed.append({"tap": True, "y": y})
            y += 2.0
        cell = pcell("pmos" if device["pmos"] else "nmos", w=um(device["w"]), l=um(device["l"]), ng=1)
        metal = shapes_of(cell, "m1")
        gate = shapes_of(cell, "poly")[0]
        height = max(b.top for b in metal)
        placed.append({"device": device, "cell": cell, "y": y, "source": metal[0], "drain": metal[-1], "gate": gate})
        y += height + (1.3 if device["pmos"] else 1.0)
        count += 1
    placed.append({"tap": True, "y": y})
    height = y + 2.0

    source_nets, drain_nets, gate_nets = [rail], [], []
    for row in placed:
        if "tap" in row:
            continue
        device = row["device"]
        source_nets += [device["s"]] if device["s"] not in source_nets else []
        drain_nets += [device["d"]] if device["d"] not in drain_nets else []
        gate_nets += [device["g"]] if device["g"] not in gate_nets else []
    left_nets, right_nets = (drain_nets, source_nets) if mirrored else (source_nets, drain_nets)
    length = max(row["drain"].right for row in placed if "device" in row)
    gate_start = max(row["gate"].left for row in placed if "device" in row)
    gate_end = min(row["gate"].right for row in placed if "device" in row)
    gate_inset = min(1.0, (gate_end - gate_start) / 2)
    pads = [gate_end - gate_inset - bus_pitch * i if gate_near_drain else gate_start + gate_inset + bus_pitch * i
            for i in range(len(gate_nets))]
    if pads and min(pads) < 0.15:
        raise SystemExit("too many gate nets for the gate length of a column")
    pad_of = dict(zip(gate_nets, pads))
    length = max([length] + [pad + 0.3 for pad in pads])
    width_left = 1.0 + bus_pitch * len(left_nets)
    offset = x0 + width_left

    def world(x):
        return offset + length - x if mirrored else offset + x

    left_x = {net: offset - 1.0 - bus_pitch * i for i, net in enumerate(left_nets)}
    right_x = {net: offset + length + 1.0 + bus_pitch * i for i, net in enumerate(right_nets)}
    source_x, drain_x = (right_x, left_x) if mirrored else (left_x, right_x)
    gate_x = {net: world(pad) for net, pad in pad_of.items()}

    tops = {}
    for row in placed:
        y = row["y"]
        if "tap" in row:
            strip = um(round(length, 2))
            cell = pcell("ntap1", w=strip, l="1u") if is_pmos else pcell("ptap1", w=strip, l="0.78u")
            place(cell, offset, y)
            for active in shapes_of(cell, "activ"):
                taps["ntap1" if is_pmos else "ptap1"].append(active.moved(pya.DVector(offset, y)))
            pad = shapes_of(cell, "m1")[0]
            yc = y + pad.center().y
            x = source_x[rail]
            box("m1", x - 0.15 if x < offset else x + 0.15, yc - 0.15, offset + (pad.right if x < offset else pad.left), yc + 0.15)
            square("via1", x, yc, 0.19)
            tops[rail] = max(tops.get(rail, -1e9), yc + 0.15)
            continue
        device = row["device"]
        if mirrored:
            top.insert(pya.DCellInstArray(row["cell"].cell_index(), pya.DTrans(pya.DTrans.M90, pya.DVector(offset + length, y))))
        else:
            place(row["cell"], offset, y)
        active = row["cell"].dbbox_per_layer(index["activ"])
        gate = row["gate"]
        label = f"{device['block']}.{device['name']}"
        for side, low, high in (("source", active.left, gate.left), ("drain", gate.right, active.right)):
            x_low, x_high = sorted((world(low), world(high)))
            diffusions.append((f"{label} {side}", device["pmos"], pya.DBox(x_low, y + active.bottom, x_high, y + active.top)))
        for side, net, x in (("source", device["s"], source_x[device["s"]]), ("drain", device["d"], drain_x[device["d"]])):
            contact = row[side]
            yc = y + contact.center().y
            box("m1", x, yc - 0.15, world(contact.center().x), yc + 0.15)
            box("m1", x - 0.15, yc - 0.15, x + 0.15, yc + 0.15)
            square("via1", x, yc, 0.19)
            tops[net] = max(tops.get(net, -1e9), yc + 0.15)
        gx = gate_x[device["g"]]
        ptop = y + gate.top
        # a pad that would come within 0.5 um of the gate's ends is lifted 0.15 um, clear of the contacts' metal,
        # and joined to the gate by a poly strip
        if not gate.left + 0.5 - 1e-6 <= pad_of[device["g"]] <= gate.right - 0.5 + 1e-6:
            ends = (world(gate.left), world(gate.right), gx - 0.15, gx + 0.15)
            box("poly", world(gate.left), ptop - 0.05, world(gate.right), ptop + 0.15)
            ptop += 0.15
            box("poly", min(ends), ptop - 0.05, max(ends), ptop + 0.28)
        box("poly", gx - 0.15, ptop - 0.05, gx + 0.15, ptop + 0.28)
        box("cont", gx - 0.08, ptop + 0.05, gx + 0.08, ptop + 0.21)
        box("m1", gx - 0.15, ptop - 0.02, gx + 0.15, ptop + 0.28)
        square("via1", gx, ptop + 0.13, 0.19)
        tops[device["g"]] = max(tops.get(device["g"], -1e9), ptop + 0.28)

    for group in (left_x, right_x, gate_x):
        for net, x in group.items():
            add_bus(net, x, tops[net])

    # the well runs 1 um past the last ntap1, because ending flush with it breaks NBL.a
    if is_pmos:
        box("nwell", offset - 0.5, -0.5, offset + length + 0.5, height)
    return x0 + width_left + length + 1.0 + bus_pitch * len(right_nets) + 3.0, height


def kind(device):
    for role, pattern in (("pmos", r"x[lp]\d"), ("flip", r"xf"), ("pair", r"xm[12]_"), ("diode", r"xd[12]_"), ("tail", r"xtw?_|xl[sn][a-d]"),
                          ("lead", r"xl[rb]"), ("return", r"xl[pc]$"), ("nswitch", r"(xwn|xlm|xm\d[ab]|xirn)$"),
                          ("pswitch", r"(xwp|xlu|xr\d|xm\dc|xirp|xk[bxc])$")):
        if re.match(pattern, device["name"]):
            return role
    raise SystemExit(f"no place for {device['block']}.{device['name']}")


def finger(device):
    match = re.search(r"_(\d+)$", device["name"])
    return int(match.group(1)) if match else 0


blocks = [block for block in dict.fromkeys(device["block"] for device in mosfets) if block != "bp_core"]
roles = ("lead", "return", "pmos", "flip", "pair", "diode", "tail", "nswitch", "pswitch")
groups = {role: [] for role in roles}
for block in blocks:
    own = [d for d in mosfets if d["block"] == block]
    by_name = {d["name"]: d for d in own}
    groups["pmos"] += [by_name[n] for n in ("xp1", "xl1", "xl2", "xp2")]
    groups["flip"] += [by_name[n] for n in ("xfc", "xfd1", "xfd2", "xfm")]
    for role in ("pair", "diode"):
        members = sorted((d for d in own if kind(d) == role), key=lambda d: (finger(d), d["name"]))
        groups[role] += members
    groups["tail"] += sorted((d for d in own if kind(d) == "tail"), key=finger)
own = [d for d in mosfets if d["block"] == "bp_core"]
for role in ("lead", "return", "tail", "nswitch", "pswitch"):
    groups[role] += sorted((d for d in own if kind(d) == role), key=lambda d: (d["name"].rstrip("0123456789"), finger(d)))
if sum(len(g) for g in groups.values()) != len(mosfets) or any(kind(d) != r for r, g in groups.items() for d in g):
    raise SystemExit("the OTA netlists no longer match the placement")

# a bias segment more than twice as long as the tails would stretch the tail column, so it joins the
# degeneration column, the longest one
tail_length = max(d["l"] for d in groups["tail"] if d["block"] != "bp_core")
long_segments = [d for d in groups["tail"] if d["l"] > 2 * tail_length]
groups["tail"] = [d for d in groups["tail"] if d not in long_segments]
groups["diode"] += long_segments

# capacitor array, common centroid with a ring of dummies

# a unit whose name ends in a letter after its number is one part of a split unit cell, whose parts
# are stacked along their length
cells = {}
plates = {}
for capacitor in capacitors:
    cells.setdefault(re.sub(r"(?<=\d)[a-z]$", "", capacitor["name"]), []).append(capacitor)
    plates.setdefault(capacitor["bottom"], set()).add(capacitor["top"])
units = {}
for parts in cells.values():
    units.setdefault(parts[0]["top"], []).append(parts)
if (len(units) != 2 or any(len({p["top"] for p in parts}) > 1 for parts in cells.values())
        or any(len(tops) > 1 for bottom, tops in plates.items() if bottom != "vss")):
    raise SystemExit("the array expects two capacitors, each with bottom plates on vss or on a net of its own")
(net_a, cells_a), (net_b, cells_b) = units.items()
whole = [parts[0] for parts in cells.values() if len(parts) == 1]
unit_w, unit_l = whole[0]["w"], whole[0]["l"]
if (any((c["w"], c["l"]) != (unit_w, unit_l) for c in whole) or any(c["w"] != unit_w for c in capacitors)
        or len(cells_a) != len(cells_b) or len(cells_a) % 2):
    raise SystemExit("the array needs equal unit cells, split only along their length, and two equal, even counts")

# parts of a cell 2 um apart, so that their metal5 plates, 0.6 um outside each, clear the 0.6 um of Mn.f
part_gap = 2.0
cell_l = max(sum(p["l"] for p in parts) + part_gap * (len(parts) - 1) for parts in cells.values())


def staying(parts):
    return sum(p["l"] for p in parts if p["bottom"] == "vss") / sum(p["l"] for p in parts)


# the first capacitor fills the outer two rows and the second the inner two, so that every row's straps
# reach their own spine without crossing the other capacitor. cells are dealt in pairs about the centre,
# those with the most on vss first, and a cell in the upper half stacks its parts upside down, so the
# units that stay and those that switch each keep the array's centroid
rows, columns = 4, len(cells_a) // 2
centre = ((rows - 1) / 2, (columns - 1) / 2)
assignment = {}
for cells_of, own_rows in ((cells_a, (0, rows - 1)), (cells_b, (1, rows - 2))):
    pairs = sorted({tuple(sorted([(r, c), (rows - 1 - r, columns - 1 - c)])) for r in own_rows for c in range(columns)},
                   key=lambda p: ((p[0][0] - centre[0]) ** 2 + (p[0][1] - centre[1]) ** 2, p))
    queue = sorted(cells_of, key=lambda parts: -staying(parts))
    for pair in pairs:
        for position in pair:
            assignment[position] = queue.pop(0)


def stacked(parts, upside_down):
    y = (cell_l - sum(p["l"] for p in parts) - part_gap * (len(parts) - 1)) / 2
    offsets_in_cell = []
    for part in parts:
        offsets_in_cell.append(cell_l - y - part["l"] if upside_down else y)
        y += part["l"] + part_gap
    return zip(parts, offsets_in_cell)


# metal5 plates 1.2 um apart, since the bottom plates are on three nets
pitch_x, pitch_y = unit_w + 2.4, cell_l + 2.4
array_x = 14.0
array_y = 0.6
dummy = [{"top": "vss", "bottom": "vss", "w": unit_w, "l": unit_l}]
ring_rows, ring_columns = rows + 2, columns + 2
offsets = {net_a: 5.0, "vss": 0.0, net_b: -5.0}
lines = {}
placed_units = []
for r in range(ring_rows):
    for c in range(ring_columns):
        ux, uy = array_x + c * pitch_x, array_y + r * pitch_y
        parts = assignment.get((r - 1, c - 1), dummy)
        net = parts[0]["top"]
        line_y = uy + cell_l / 2 + offsets[net]
        for part, dy in stacked(parts, r - 1 >= rows / 2):
            place(pcell("cmim", w=um(part["w"]), l=um(part["l"])), ux, uy + dy)
            y_low, y_high = uy + dy, uy + dy + part["l"]
            if y_low + 0.9 <= line_y <= y_high - 0.9:
                square("topvia2", ux + unit_w / 2, line_y, 0.9)
            else:
                # a part that the line misses takes a stub of topmetal2 from its middle
                middle_y = (y_low + y_high) / 2
                square("topvia2", ux + unit_w / 2, middle_y, 0.9)
                box("tm2", ux + unit_w / 2 - 1.2, min(middle_y, line_y) - 1.2, ux + unit_w / 2 + 1.2, max(middle_y, line_y) + 1.2)
            if parts is not dummy:
                placed_units.append((part, r, ux, y_low))
        span = lines.setdefault((r, net), [ux + unit_w / 2, ux + unit_w / 2, line_y])
        span[0], span[1] = min(span[0], ux + unit_w / 2), max(span[1], ux + unit_w / 2)

# centroids of each capacitor, of its units on vss and of its switched units, weighted by area
middle = (array_x + (ring_columns - 1) * pitch_x / 2 + unit_w / 2, array_y + (ring_rows - 1) * pitch_y / 2 + cell_l / 2)
sets = {}
for unit, r, ux, uy in placed_units:
    for name in (unit["top"], f"{unit['top']} over {unit['bottom']}"):
        sets.setdefault(name, []).append((ux + unit["w"] / 2, uy + unit["l"] / 2, unit["w"] * unit["l"]))
for name, centres in sets.items():
    area = sum(a for x, y, a in centres)
    mean_x = sum(x * a for x, y, a in centres) / area
    mean_y = sum(y * a for x, y, a in centres) / area
    if max(abs(mean_x - middle[0]), abs(mean_y - middle[1])) > 1e-6:
        raise SystemExit(f"the units of {name} are centred at ({mean_x:.2f}, {mean_y:.2f}), off the array's centre")

# the ring's plates and a frame around them form one metal5 sheet on vss, and every inner plate is an
# island reached on metal4, a switched plate from a spine on its capacitor's side and a plate on vss
# from the ring on the other side
array_right = array_x + (ring_columns - 1) * pitch_x + unit_w
array_top = array_y + (ring_rows - 1) * pitch_y + cell_l
sheet_left, sheet_right = array_x - 6.6, array_right + 6.6
sheet_bottom, sheet_top = array_y - 0.6, array_top + 0.6
hole_left, hole_right = array_x + pitch_x - 1.8, array_right - pitch_x + 1.8
hole_bottom, hole_top = array_y + pitch_y - 1.8, array_top - pitch_y + 1.8
for x0, y0, x1, y1 in ((sheet_left, sheet_bottom, hole_left, sheet_top), (hole_right, sheet_bottom, sheet_right, sheet_top),
                       (hole_left, sheet_bottom, hole_right, hole_bottom), (hole_left, hole_top, hole_right, sheet_top)):
    box("m5", x0, y0, x1, y1)
spine_b, spine_a = sheet_left - 6.0, sheet_right + 10.0
stack_vss, stack_b = sheet_right - 4.0, sheet_right + 2.0
drop_left, drop_right = array_x - 3.7, array_right + 3.7


def via4_row(x, y):
    for step in (-0.5, 0.0, 0.5):
        square("via4", x + step, y, 0.19)


# bottom plate straps, at the middle of the shortest part that they serve
plate_spines = {}
straps = []
bottoms = {}
for unit, r, ux, uy in placed_units:
    bottoms.setdefault((r, unit["top"], unit["bottom"]), []).append((ux + unit_w / 2, uy, unit["l"]))
strap_heights = {}
for (r, net, bottom), spots in bottoms.items():
    switched = bottom != "vss"
    right = (net == net_a) == switched
    _, y_low, length = min(spots, key=lambda spot: spot[2])
    strap_y = y_low + length / 2 if length < unit_l else array_y + r * pitch_y + cell_l / 2 + (-4.0 if switched else 4.0)
    if any(not y - 0.3 <= strap_y <= y + l + 0.3 for x, y, l in spots):
        raise SystemExit(f"row {r}: no one metal4 strap reaches every plate on {bottom}")
    if any(abs(strap_y - other) < 2.0 for other in strap_heights.setdefault(r, [])):
        raise SystemExit(f"row {r}: the metal4 straps of two bottom plate nets come too close")
    strap_heights[r].append(strap_y)
    if switched:
        end = sheet_right + 6.0 if right else sheet_left - 3.0
        spine = plate_spines.setdefault(bottom, [end, strap_y])
        spine[1] = max(spine[1], strap_y)
    else:
        end = array_right - unit_w / 2 if right else array_x + unit_w / 2
    xs = [spot[0] for spot in spots]
    for x in xs + ([] if switched else [end]):
        via4_row(x, strap_y)
    x_low, x_high = (min(xs), end) if right else (end, max(xs))
    box("m4", x_low - 1.0, strap_y - 0.5, x_high + 1.0, strap_y + 0.5)
    if switched:
        straps.append((r, net, x_low - 1.0, x_high + 1.0))

# top plate lines, with the dummy tops dropped to the sheet beside the array
for (r, net), (x_low, x_high, line_y) in lines.items():
    if net == "vss":
        for drop in (drop_left, drop_right):
            box("tm1", drop - 1.3, line_y - 3.3, drop + 1.3, line_y + 1.3)
            square("topvia2", drop, line_y, 0.9)
            square("topvia1", drop, line_y - 2.0, 0.42)
        if 0 < r < ring_rows - 1:
            # an inner row's line serves only the ring's end units, so it stops at the array's edge
            box("tm2", drop_left - 1.2, line_y - 1.2, x_low + 1.2, line_y + 1.2)
            box("tm2", x_high - 1.2, line_y - 1.2, drop_right + 1.2, line_y + 1.2)
            continue
        x_low, x_high = drop_left, drop_right
    elif net == net_a:
        x_high = spine_a
    else:
        x_low = spine_b
    box("tm2", x_low - 1.2, line_y - 1.2, x_high + 1.2, line_y + 1.2)
    if net != "vss":
        straps.append((r, net, x_low - 1.2, x_high + 1.2))
lines_a = [v[2] for (r, n), v in lines.items() if n == net_a]
lines_b = [v[2] for (r, n), v in lines.items() if n == net_b]

# no strap of one capacitor runs over or under a unit of the other
for r, net, x_low, x_high in straps:
    for unit, row, ux, uy in placed_units:
        if row == r and unit["top"] != net and ux < x_high and ux + unit_w > x_low:
            raise SystemExit(f"a strap of {net} crosses a unit of {unit['top']} in row {r}")


# transistors, the outputs' columns nearest the array

# a tap strip every 10 nmos rows keeps each source and drain within the 20 um of LU.b, and a strip
# between pmos rows does the same for LU.a, since four of the 12 um wide loads span more than 20 um
x = spine_a + 6.0
for role in roles:
    x, height = column(x, groups[role], 1 if groups[role][0]["pmos"] else 10,
                       mirrored=role in ("pair", "diode", "tail"), gate_near_drain=role == "diode")


# latch-up distances, measured here because the kit's deck takes a tap's halo touching the active as enough
worst = None
for name, is_pmos, region in diffusions:
    kind_of_tap = "ntap1" if is_pmos else "ptap1"
    corners = [(region.left, region.bottom), (region.left, region.top), (region.right, region.bottom),
               (region.right, region.top)]
    reach = max(min(box_distance(tap, cx, cy) for tap in taps[kind_of_tap]) for cx, cy in corners)
    if worst is None or reach > worst[0]:
        worst = (reach, name, kind_of_tap)
if worst is None or worst[0] > max_tap_distance:
    raise SystemExit(f"{worst[1]} lies {worst[0]:.1f} um from the nearest {worst[2]}, over the {max_tap_distance:g} um of LU.a and LU.b")


# routing channel below everything

nets = list(buses)
track = {net: -2.0 - bus_pitch * i for i, net in enumerate(nets)}
for net, segments_of_net in buses.items():
    for bus in segments_of_net:
        bx, y_high = bus
        box("m2", bx - bus_width / 2, track[net] - 0.15, bx + bus_width / 2, y_high)
        square("via2", bx, track[net], 0.19)
reach = {net: [min(b[0] for b in s) - 0.15, max(b[0] for b in s) + 0.15] for net, s in buses.items()}
for net in plate_spines:
    if net not in reach:
        raise SystemExit(f"bottom plate net {net} reaches no switch")
for net, sx in [(net_a, spine_a), (net_b, stack_b), ("vss", stack_vss)] + [(n, spine[0]) for n, spine in plate_spines.items()]:
    reach[net][0] = min(reach[net][0], sx - 0.15)
for net in reach:
    reach[net][1] = max(reach[net][1], reach[net][0] + 1.0)


# metal3 up to topmetal2, returning the height of the topvia2
def stack(x, y):
    square("via3", x, y, 0.19)
    square("m4", x, y, 0.6)
    square("via4", x, y, 0.19)
    square("m5", x, y, 1.2)
    square("topvia1", x, y, 0.42)
    box("tm1", x - 1.3, y - 1.3, x + 1.3, y + 3.3)
    square("topvia2", x, y + 2.0, 0.9)
    square("tm2", x, y + 2.0, 2.4)
    return y + 2.0


via_a = stack(spine_a, track[net_a])
box("tm2", spine_a - 1.2, via_a - 1.2, spine_a + 1.2, max(lines_a) + 1.2)
via_b = stack(stack_b, track[net_b])
box("tm2", spine_b - 1.2, via_b - 1.2, stack_b + 1.2, via_b + 1.2)
box("tm2", spine_b - 1.2, via_b - 1.2, spine_b + 1.2, max(lines_b) + 1.2)
box("m5", stack_vss - 0.6, track["vss"] - 0.6, stack_vss + 0.6, array_y)
square("via3", stack_vss, track["vss"], 0.19)
square("m4", stack_vss, track["vss"], 0.6)
square("via4", stack_vss, track["vss"], 0.19)
for net, (sx, y_high) in plate_spines.items():
    box("m4", sx - 0.5, track[net] - 0.5, sx + 0.5, y_high + 0.5)
    square("via3", sx, track[net], 0.19)
for net, (x_low, x_high) in reach.items():
    box("m3", x_low, track[net] - 0.15, x_high, track[net] + 0.15)


# pins

for net in core["ports"]:
    if net not in track:
        raise SystemExit(f"port {net} reaches no device")
    x_low = reach[net][0]
    box("m3pin", x_low, track[net] - 0.15, x_low + 1.0, track[net] + 0.15)
    top.shapes(index["m3text"]).insert(pya.DText(net, pya.DTrans(x_low + 0.5, track[net])))

os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
bounds = top.dbbox()
print(f"bp_core: {bounds.width():.1f} x {bounds.height():.1f} um, {bounds.width() * bounds.height():.0f} um2, "
      f"farthest source or drain {worst[0]:.1f} um from its tap ({worst[1]})")
