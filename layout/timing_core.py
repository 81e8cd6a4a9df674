# Timing core layout

import os
import sys

PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
sys.path[:0] = [PDK + "/libs.tech/klayout/python",
                PDK + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library

# Sizes, in um
SIZES = {
    # steering arrays
    "unit": {"w": 1.0, "l": 16.0},
    "unit_switch": {"w": 0.3, "l": 0.13},
    "unit_pitch": 3.2,
    "unit_order": ["dummy", "b1", "b2", "b2", "b0", "b2", "b2", "b1", "dummy"],
    # core mirrors, each listed once per device
    "mirror_n": {"w": 16.0, "l": 8.0, "ng": 2},
    "cascode_n": {"w": 16.0, "l": 1.0, "ng": 2},
    "diode_p": {"w": 30.0, "l": 8.0, "ng": 4},
    "mirror_p": {"w": 32.0, "l": 8.0, "ng": 4},
    "switch_n": {"w": 1.0, "l": 0.13, "ng": 1},
    "switch_p": {"w": 2.0, "l": 0.13, "ng": 1},
    "hold": {"w": 1.0, "l": 0.13, "ng": 1},
    "range": {"w": 10.0, "l": 0.13, "ng": 4},
    # capacitor array
    "cap_unit": 15.1,
    "cb_unit": 15.3,
    "cap_pitch": 23.0,
    "cap_grid": 8,
    "ca_units": 8,
    "cb_units": 28,
    # routing
    "bus_pitch": 0.9,
    "bus_width": 0.4,
    "stub_width": 0.2,
    "pad": 0.29,
    "tie_step": 6.0,
    "device_gap": 2.0,
}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

STDCELL_GDS = PDK + "/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout")

layout = db.Layout()
layout.dbu = 0.001
pcells = {}


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    cell.shapes(layout.layer(*LAYERS[layer])).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, layer, x1, y1, x2, y2, width):
    half = width / 2
    box(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(cell, x, y, bottom, top, pad=None):
    pad = pad or SIZES["pad"]
    first, last = METALS.index(bottom), METALS.index(top)
    for index in range(first, last):
        box(cell, CUTS[index], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for index in range(first, last + 1):
        size = pad if index in (first, last) else 0.4
        box(cell, METALS[index], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, x, y, name):
    cell.shapes(layout.layer(*TEXT[layer])).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def device(cell, name, params, x, y, rotation=0, mirror=False):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    cell.insert(db.DCellInstArray(pcells[key].cell_index(), db.DTrans(rotation, mirror, x, y)))


def mos(cell, kind, size, x, y, rotation=0):
    params = {"w": f"{size['w']}u", "l": f"{size['l']}u", "ng": size.get("ng", 1)}
    device(cell, kind, params, x, y, rotation)


def poly_contact(cell, x, y):
    box(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "Metal1", x - 0.17, y - 0.17, x + 0.17, y + 0.17)


def tap(cell, kind, x, y):
    size = "1u" if kind == "ntap1" else "0.78u"
    device(cell, kind, {"w": size, "l": size}, x, y)


# Copy a kit standard cell without its labels, so that only the top cell names nets
stdcells = db.Layout()
stdcells.read(STDCELL_GDS)


def kit_cell(name):
    source = stdcells.cell(name)
    target = layout.cell(name + "_copy") or layout.create_cell(name + "_copy")
    if target.is_empty():
        for index in stdcells.layer_indexes():
            info = stdcells.get_info(index)
            if info.datatype == 25 or info.layer == 189:
                continue
            for shape in source.shapes(index).each():
                if not shape.is_text():
                    target.shapes(layout.layer(info)).insert(shape)
    return target


def place(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))


# Inverter pins, relative to the kit cell origin
INV_A = (0.465, 1.685)
INV_Y = (0.97, 2.6)
INV_HEIGHT = 3.78
INV_WIDTH = 1.44


def finish(cell):
    cell.flatten(False)
    for index in layout.layer_indexes():
        texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
        for shape in texts:
            cell.shapes(index).erase(shape)


def write(cell, labels):
    finish(cell)
    for layer, x, y, name in labels:
        label(cell, layer, x, y, name)
    os.makedirs(OUT, exist_ok=True)
    path = os.path.join(OUT, cell.name + ".gds")
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(path, options)
    print(f"wrote {os.path.normpath(path)}, {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um")


# Steering array, one row of units between its bias rails and its bit lines
def steer(name):
    cell = layout.create_cell(name)
    source = name == "steer_src"
    kind = "pmos" if source else "nmos"
    rail, other = ("vdd", "vss") if source else ("vss", "vdd")
    unit, switch = SIZES["unit"], SIZES["unit_switch"]
    pitch, bus = SIZES["unit_pitch"], SIZES["bus_pitch"]
    stub, bus_width = SIZES["stub_width"], SIZES["bus_width"]
    order = SIZES["unit_order"]
    height = unit["l"] + 0.68
    switch_y = height + 0.62
    gate_y = switch_y + switch["w"] + 0.4
    first_x = 0.0
    last_x = first_x + pitch * (len(order) - 1)

    # Bus heights
    rail_y, bias_y = -1.5, -1.5 - bus
    top = ["nsh", other, "b0", "b0b", "b1", "b1b", "b2", "b2b"]
    bus_y = {net: gate_y + 1.2 + index * bus for index, net in enumerate(top)}
    left_x = first_x - 14.0
    right_x = last_x + 3.0

    for index, role in enumerate(order):
        x = first_x + pitch * index

        # Unit source, gate along its length
        mos(cell, kind, unit, x + unit["w"], 0, rotation=1)
        source_x, gate_x = x + unit["w"] / 2, x + unit["w"] + 0.5
        box(cell, "GatPoly", x + unit["w"], height / 2 - 0.2, gate_x + 0.15, height / 2 + 0.2)
        poly_contact(cell, gate_x, height / 2)
        via(cell, gate_x, height / 2, "Metal1", "Metal2")
        via(cell, source_x, 0.15, "Metal1", "Metal2")
        wire(cell, "Metal2", source_x, 0.15, source_x, rail_y, stub)
        via(cell, source_x, rail_y, "Metal2", "Metal3")
        if role == "dummy":
            via(cell, source_x, height - 0.15, "Metal1", "Metal2")
            wire(cell, "Metal2", source_x, height - 0.15, source_x, 0.15, stub)
            wire(cell, "Metal2", gate_x, height / 2, gate_x, rail_y, stub)
            via(cell, gate_x, rail_y, "Metal2", "Metal3")
            continue
        wire(cell, "Metal2", gate_x, height / 2, gate_x, bias_y, stub)
        via(cell, gate_x, bias_y, "Metal2", "Metal3")

        # Switches to the shared node and to the dump rail
        mos(cell, kind, switch, x - 0.3, switch_y)
        mos(cell, kind, switch, x + 0.72, switch_y)
        for strip in (x + 0.28, x + 0.79):
            box(cell, "Metal1", strip, height - 0.23, strip + 0.16, switch_y + 0.3)
        for gate in (x + 0.105, x + 1.125):
            box(cell, "GatPoly", gate - 0.065, switch_y + 0.3, gate + 0.065, gate_y)
            poly_contact(cell, gate, gate_y)
            via(cell, gate, gate_y, "Metal1", "Metal2")
        box(cell, "Metal1", x - 0.7, switch_y, x - 0.07, switch_y + 0.3)
        box(cell, "Metal1", x + 1.3, switch_y, x + 1.95, switch_y + 0.3)

        # Taps up to the bit lines
        on, off = (role + "b", role) if source else (role, role + "b")
        for net, stub_x, stub_y in (("nsh", x - 0.55, switch_y + 0.15), (on, x + 0.105, gate_y),
                                    (off, x + 1.125, gate_y), (other, x + 1.8, switch_y + 0.15)):
            if stub_y < gate_y:
                via(cell, stub_x, stub_y, "Metal1", "Metal2")
            wire(cell, "Metal2", stub_x, stub_y, stub_x, bus_y[net], stub)
            via(cell, stub_x, bus_y[net], "Metal2", "Metal3")

    # Bit inverters, left of the row above the bit lines
    inverter = kit_cell("sg13g2_inv_1")
    inv_y = bus_y["b2b"] + 1.5
    for bit in range(3):
        inv_x = first_x - 9.5 + bit * INV_WIDTH
        place(cell, inverter, inv_x, inv_y)
        for pin, net in ((INV_A, f"b{bit}"), (INV_Y, f"b{bit}b")):
            via(cell, inv_x + pin[0], inv_y + pin[1], "Metal1", "Metal2")
            wire(cell, "Metal2", inv_x + pin[0], inv_y + pin[1], inv_x + pin[0], bus_y[net], stub)
            via(cell, inv_x + pin[0], bus_y[net], "Metal2", "Metal3")
    inv_left = first_x - 9.5
    inv_right = inv_left + 3 * INV_WIDTH
    vss_x, vdd_x = left_x + 1.0, left_x + 2.0
    wire(cell, "Metal1", vss_x, inv_y, inv_right, inv_y, 0.44)
    wire(cell, "Metal1", vdd_x, inv_y + INV_HEIGHT, inv_right, inv_y + INV_HEIGHT, 0.44)

    # Supply straps on Metal4 at the left end
    via(cell, vss_x, inv_y, "Metal1", "Metal4")
    via(cell, vdd_x, inv_y + INV_HEIGHT, "Metal1", "Metal4")
    rail_x, other_x = (vdd_x, vss_x) if source else (vss_x, vdd_x)
    wire(cell, "Metal4", rail_x, rail_y, rail_x, inv_y + (INV_HEIGHT if source else 0), 0.6)
    wire(cell, "Metal4", other_x, bus_y[other], other_x, inv_y + (0 if source else INV_HEIGHT), 0.6)
    via(cell, rail_x, rail_y, "Metal3", "Metal4")
    via(cell, other_x, bus_y[other], "Metal3", "Metal4")

    # Buses
    wire(cell, "Metal3", left_x, rail_y, right_x, rail_y, bus_width)
    wire(cell, "Metal3", first_x + 1.5, bias_y, right_x, bias_y, bus_width)
    for net, y in bus_y.items():
        start = left_x if net == other else inv_left
        wire(cell, "Metal3", start, y, right_x, y, bus_width)

    # Well and ties at both ends of the row
    tap_kind = "ntap1" if source else "ptap1"
    middle = 0.5 if source else 0.39
    for tap_x in (first_x - 2.0, last_x + 2.4):
        for tap_y in (2.0, height / 2 + 3.0, height - 1.0):
            tap(cell, tap_kind, tap_x, tap_y)
            via(cell, tap_x + middle, tap_y + middle, "Metal1", "Metal2")
        wire(cell, "Metal2", tap_x + middle, height - 1.0 + middle, tap_x + middle, rail_y, stub)
        via(cell, tap_x + middle, rail_y, "Metal2", "Metal3")
    if source:
        box(cell, "NWell", first_x - 2.6, -0.8, last_x + 3.8, switch_y + 1.0)
        box(cell, "pSD", first_x - 0.6, -0.3, last_x + 2.1, switch_y + 0.6)

    labels = [("Metal3", right_x - 0.5, y, net) for net, y in bus_y.items()
              if net not in ("b0b", "b1b", "b2b")]
    labels += [("Metal3", right_x - 0.5, rail_y, rail), ("Metal3", right_x - 0.5, bias_y, "vbias")]
    write(cell, labels)
    return cell

# Core transistor with its gate bar on top, returning the x of its source and drain strips
def transistor(cell, kind, size, x, y, gate_top):
    mos(cell, kind, size, x, y)
    fingers = size.get("ng", 1)
    length = size["l"]
    height = size["w"] / fingers
    strips = [x + 0.07 + index * (length + 0.38) + 0.08 for index in range(fingers + 1)]
    left = x - 0.7 if length < 0.5 else x + 0.34
    right = x + 0.34 + fingers * (length + 0.38) - 0.38
    box(cell, "GatPoly", left, y + height + 0.18, right, y + gate_top + 0.75)
    contacts = [x - 0.45] if length < 0.5 else \
        [left + 0.3 + 0.5 * index for index in range(int((right - left - 0.45) / 0.5) + 1)]
    for contact in contacts:
        box(cell, "Cont", contact - 0.08, y + gate_top + 0.385, contact + 0.08, y + gate_top + 0.545)
    box(cell, "Metal1", min(contacts) - 0.17, y + gate_top + 0.3, max(max(contacts) + 0.17, right),
        y + gate_top + 0.635)
    return strips, y + gate_top + 0.465, height


def core():
    cell = layout.create_cell("core")
    pitch, unit = SIZES["cap_pitch"], SIZES["cap_unit"]
    grid = SIZES["cap_grid"]
    stub = SIZES["stub_width"]
    cap = {"w": f"{unit}u", "l": f"{unit}u"}
    half = grid // 2

    # Capacitor array: dummy ring, C_A in the middle two rows, C_B around it
    # C_B's units are larger than C_A's, which sets the ratio of the two ranges.
    def role(row, column):
        if row in (0, grid - 1) or column in (0, grid - 1):
            return "dummy"
        if row in (half - 1, half) and 2 <= column <= grid - 3:
            return "ca"
        return "cb"

    roles = {(row, column): role(row, column) for row in range(grid) for column in range(grid)}
    assert sum(value == "ca" for value in roles.values()) == SIZES["ca_units"]
    assert sum(value == "cb" for value in roles.values()) == SIZES["cb_units"]
    for (row, column), value in roles.items():
        if value == "cb":
            side = SIZES["cb_unit"]
            device(cell, "cmim", {"w": f"{side}u", "l": f"{side}u"}, column * pitch, row * pitch)
        else:
            device(cell, "cmim", cap, column * pitch, row * pitch)

    # Bridges between neighbouring plates, bottom plates on Metal5, top plates on TopMetal1
    channel = (max(unit, SIZES["cb_unit"]) + pitch) / 2
    middle = unit / 2

    def bridge(layer, first, second, width=4.0):
        (row, column), (row2, column2) = first, second
        # Reach 2 um into each plate, because the PCell insets TopMetal1 by up to 0.6 um
        if row == row2:
            x1, x2 = column * pitch + unit - 2.0, column2 * pitch + 2.0
            box(cell, layer, x1, row * pitch + middle - width / 2, x2, row * pitch + middle + width / 2)
            return column * pitch + channel, row * pitch + middle
        y1, y2 = row * pitch + unit - 2.0, row2 * pitch + 2.0
        box(cell, layer, column * pitch + middle - width / 2, y1, column * pitch + middle + width / 2, y2)
        return column * pitch + middle, row * pitch + channel

    def top_via(x, y):
        box(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)

    ring = [(0, column) for column in range(grid)] + [(row, grid - 1) for row in range(1, grid)] + \
        [(grid - 1, column) for column in range(grid - 2, -1, -1)] + [(row, 0) for row in range(grid - 2, 0, -1)]
    pairs = list(zip(ring, ring[1:] + ring[:1]))
    for first, second in pairs:
        first, second = sorted((first, second))
        x, y = bridge("Metal5", first, second)
        if (first, second) != ((0, half - 1), (0, half)):
            bridge("TopMetal1", first, second)
            top_via(x, y)
    for row in range(1, grid - 1):
        for column in range(1, grid - 2):
            here, right = roles[(row, column)], roles[(row, column + 1)]
            if here == right and here != "dummy":
                bridge("Metal5", (row, column), (row, column + 1))
            if "dummy" not in (here, right):
                bridge("TopMetal1", (row, column), (row, column + 1))
    for row in range(1, grid - 2):
        for column in range(1, grid - 1):
            here, above = roles[(row, column)], roles[(row + 1, column)]
            central = column in (half - 1, half)
            if here == above != "dummy" and (central or column in (1, grid - 2)):
                bridge("Metal5", (row, column), (row + 1, column))
            if central:
                bridge("TopMetal1", (row, column), (row + 1, column))

    # Plate taps: C_A bottom plates and the ring to vss, C_B bottom plates to cbp, ramp down the middle
    trunk_top = -4.0
    nets = ["ramp", "cbp", "xd", "xu", "nsh", "pg", "cn", "dir", "dirb", "en", "enb", "vcas", "range_q"]
    trunk_y = {net: trunk_top - index * SIZES["bus_pitch"] for index, net in enumerate(nets)}
    device_y = trunk_y[nets[-1]] - 11.0
    trunk_y["vss"], trunk_y["vdd"] = device_y - 3.5, device_y - 4.4
    reach = {net: [] for net in trunk_y}

    strap_row = half - 1
    for column, side in ((1, 1), (grid - 3, -1)):
        x = column * pitch + channel
        edge = (column + 1) * pitch + 0.5 if side == 1 else column * pitch + unit - 0.5
        box(cell, "Metal5", x - 0.5 * side, strap_row * pitch + middle - 1.0, edge, strap_row * pitch + middle + 1.0)
        for y in (strap_row * pitch + middle, middle):
            via(cell, x, y, "Metal4", "Metal5")
        wire(cell, "Metal4", x, strap_row * pitch + middle, x, trunk_y["vss"], 0.6)
        via(cell, x, trunk_y["vss"], "Metal3", "Metal4")
        reach["vss"].append(x)
    for column in (half - 2, half):
        x = column * pitch + channel
        via(cell, x, pitch + middle, "Metal4", "Metal5")
        wire(cell, "Metal4", x, pitch + middle, x, trunk_y["cbp"], 0.6)
        via(cell, x, trunk_y["cbp"], "Metal3", "Metal4")
        reach["cbp"].append(x)
    ramp_x = (half - 1) * pitch + channel
    wire(cell, "TopMetal1", ramp_x, pitch + middle, ramp_x, trunk_y["ramp"], 2.0)
    box(cell, "Metal5", ramp_x - 0.5, trunk_y["ramp"] - 0.5, ramp_x + 0.5, trunk_y["ramp"] + 0.5)
    top_via(ramp_x, trunk_y["ramp"])
    via(cell, ramp_x, trunk_y["ramp"], "Metal3", "Metal5")
    reach["ramp"].append(ramp_x)

    def tap_up(x, y, net):
        via(cell, x, y, "Metal1", "Metal2")
        wire(cell, "Metal2", x, y, x, trunk_y[net], stub)
        via(cell, x, trunk_y[net], "Metal2", "Metal3")
        reach[net].append(x)

    def to_bar(x, y):
        box(cell, "Metal1", x - 0.08, y, x + 0.08, device_y - 0.9)

    # Devices in one row under the trunks, gates on top, sources down to the supply bars
    row = (("xmhold", "nmos", "hold"), ("xmdn", "nmos", "mirror_n"), ("xmsh", "nmos", "mirror_n"),
           ("xmcn", "nmos", "mirror_n"), ("xmcc", "nmos", "cascode_n"), ("xmrng", "nmos", "range"),
           ("xsnon", "nmos", "switch_n"), ("xsnoff", "nmos", "switch_n"), ("xspon", "pmos", "switch_p"),
           ("xspoff", "pmos", "switch_p"), ("xmpd", "pmos", "diode_p"), ("xmpc", "pmos", "mirror_p"))
    gate_top = max(SIZES[size]["w"] / SIZES[size].get("ng", 1) for _, _, size in row)
    gap = SIZES["device_gap"]
    y = device_y
    placed, gaps = {}, {"nmos": [], "pmos": []}
    well_left = None
    x = 4.3
    for name, kind, size_name in row:
        size = SIZES[size_name]
        if kind == "pmos" and well_left is None:
            well_left = x
            x += 1.5
        if size["l"] < 0.5:
            x += 0.7
        placed[name] = transistor(cell, kind, size, x, y, gate_top) + (x, size)
        x += size.get("ng", 1) * (size["l"] + 0.38) + 0.3
        gaps[kind].append(x + gap / 2)
        x += gap
    row_end = x
    pmos_names = [name for name, kind, _ in row if kind == "pmos"]

    def tap_down(x, y_from, net):
        via(cell, x, y_from, "Metal1", "Metal2")
        wire(cell, "Metal2", x, y_from, x, trunk_y[net], stub)
        via(cell, x, trunk_y[net], "Metal2", "Metal3")
        reach[net].append(x)

    # Source and drain strips, then gates
    for name, nets_on_strips in (
            ("xmhold", ["ramp", "vss"]), ("xmdn", ["vss", "xd", "vss"]), ("xmsh", ["vss", "gate", "vss"]),
            ("xmcn", ["vss", "cn", "vss"]), ("xmcc", ["cn", "pg", "cn"]),
            ("xmrng", ["vss", "cbp", "vss", "cbp", "vss"]),
            ("xsnon", ["ramp", "xd"]), ("xsnoff", ["xd", "vdd"]), ("xspon", ["ramp", "xu"]),
            ("xspoff", ["xu", "vss"]), ("xmpd", ["vdd", "gate", "vdd", "gate", "vdd"]),
            ("xmpc", ["vdd", "xu", "vdd", "xu", "vdd"])):
        strips, gate_y, height, x, size = placed[name]
        bar = "vdd" if name in pmos_names else "vss"
        for index, net in enumerate(nets_on_strips):
            if net == bar:
                to_bar(strips[index], y)
            elif net == "gate":
                box(cell, "Metal1", strips[index] - 0.08, y + height, strips[index] + 0.08, gate_y)
            elif net in ("vss", "vdd"):
                tap_down(strips[index], y + height / 2, net)
            else:
                tap_up(strips[index], y + height / 2, net)
    for name, net in (("xmhold", "enb"), ("xmsh", "nsh"), ("xmcc", "vcas"), ("xmrng", "range_q"),
                      ("xsnon", "dirb"), ("xsnoff", "dir"), ("xspon", "dirb"), ("xspoff", "dir"),
                      ("xmpd", "pg")):
        strips, gate_y, height, x, size = placed[name]
        tap_up(x - 0.45 if size["l"] < 0.5 else x + 0.34 + size["l"] / 2, gate_y, net)

    # Join the gates of each mirror
    gate_y = y + gate_top + 0.465
    for first, last in (("xmdn", "xmcn"), ("xmpd", "xmpc")):
        wire(cell, "Metal1", placed[first][0][0] + 1, gate_y, placed[last][0][-1] - 1, gate_y, 0.33)

    # Local inverters, rails on the supply bars
    inverter = kit_cell("sg13g2_inv_1")
    rail_y = y - 1.4
    for index, (net_in, net_out) in enumerate((("dir", "dirb"), ("en", "enb"))):
        inv_x = 1.0 + index * INV_WIDTH
        place(cell, inverter, inv_x, rail_y)
        tap_up(inv_x + INV_A[0], rail_y + INV_A[1], net_in)
        tap_up(inv_x + INV_Y[0], rail_y + INV_Y[1], net_out)
    wire(cell, "Metal1", 0.1, rail_y + INV_HEIGHT, 1.0 + 2 * INV_WIDTH, rail_y + INV_HEIGHT, 0.44)
    tap_down(0.3, rail_y + INV_HEIGHT, "vdd")

    # Supply bars with their ties
    box(cell, "Metal1", 4.2, y - 1.9, well_left - 0.7, y - 0.9)
    wire(cell, "Metal1", 3.5, rail_y, 4.5, rail_y, 0.44)
    box(cell, "Metal1", well_left + 0.3, y - 1.9, row_end, y - 0.9)
    step = SIZES["tie_step"]
    for index in range(int((well_left - 7.0) / step) + 1):
        tap(cell, "ptap1", 5.5 + step * index, y - 1.79)
    for index in range(int((row_end - well_left - 2.0) / step) + 1):
        tap(cell, "ntap1", well_left + 0.5 + step * index, y - 1.9)
    box(cell, "NWell", well_left - 0.1, y - 2.3, row_end + 0.4, y + gate_top + 1.2)
    for kind, net in (("nmos", "vss"), ("pmos", "vdd")):
        for x in gaps[kind]:
            via(cell, x, y - 1.4, "Metal1", "Metal2")
            tap_down(x, y - 1.4, net)

    # Trunks, ports on the left end
    ports = ("ramp", "dir", "en", "vcas", "range_q", "nsh", "vss", "vdd")
    labels = []
    for net, xs in reach.items():
        start = -0.6 if net in ports else min(xs)
        wire(cell, "Metal3", start, trunk_y[net], max(xs), trunk_y[net], SIZES["bus_width"])
        if net in ports:
            labels.append(("Metal3", start + 0.2, trunk_y[net], net))
    write(cell, labels)
    return cell


if __name__ == "__main__":
    cells = sys.argv[1:] or ["core", "steer_src", "steer_snk"]
    for name in cells:
        print(f"drawing {name}")
        core() if name == "core" else steer(name)
