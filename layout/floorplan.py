"""Types out the macro's top-level wire loads from its floorplan and the drawn leaves' pins."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

CELLS = 19

# driver row under the core's switch row, centred on the core, and the clock
# buffer at its right end (um)
PITCH = 8.6
CHANNEL = 4.0
CLKBUF_GAP = 1.0

# metal to substrate, aF/um2 and aF/um, from the kit's Magic extraction rules
# (defaultareacap and defaultperimeter); coupling between wires is left out
AREA = {"metal1": 35.015, "metal2": 18.180, "metal3": 11.994, "metal4": 8.948, "metal5": 7.136}
FRINGE = {"metal1": 39.585, "metal2": 34.798, "metal3": 31.352, "metal4": 29.083, "metal5": 27.527}

# bias above the core, its vbn, vcn and vss pins over the core's
BIAS_CHANNEL = 4.0
BIAS_STRAPS = {"vbn": 0.8, "vcn": 0.8, "vss": 0.6}
# ivlow, en and fast down the right side of the bias and the core on metal3
SIDE_LAYER = "metal3"
SIDE_WIDTH = 0.3
SIDE_GAP = 1.0

# gate lines: metal5 down from the core, a metal4 jog in the channel
GATE_WIDTH = 0.3
# clk_l and vlow from the clock buffer to the row's end on metal3
JUMPER_LAYER = "metal3"
JUMPER_WIDTH = {"clk_l": 0.5, "vlow": 1.0}

# Wiring of clk_l and vlow in one drawn driver, rail and branches with their
# coupling, from its extraction (signoff extract on commit 41f0c7f). The rail
# alone over the substrate would give under a fifth of it, so it stands in for
# the row where the drivers are simulated as schematics.
DRIVER_WIRING = {"clk_l": 3.51e-15, "vlow": 5.31e-15}


# outline layers: Activ, GatPoly, NWell, Metal1 to 5, MIM and TopMetal1; the
# implants are left out, because a tie strip at a cell's side writes its pSD
# a little past the cell edge, where it merges with the neighbour's
OUTLINE = [(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)]


class FloorplanError(Exception):
    pass


def farads_per_um(layer, width):
    return (AREA[layer] * width + 2 * FRINGE[layer]) * 1e-18


def read_cell(path):
    path = Path(path)
    if not path.is_file():
        raise FloorplanError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FloorplanError(f"{path}: KLayout cannot read it ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise FloorplanError(f"{path}: {len(tops)} top cells, expected one")
    cell = tops[0]

    # port labels of the top cell, at their text positions
    pins = {}
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                position = shape.text.trans.disp
                pins.setdefault(shape.text.string, (position.x * layout.dbu, position.y * layout.dbu))
    box = db.DBox()
    for number, datatype in OUTLINE:
        index = layout.find_layer(number, datatype)
        if index is not None:
            box += cell.dbbox(index)
    if box.empty():
        raise FloorplanError(f"{path}: no drawn shapes")
    return {"box": (box.left, box.bottom, box.right, box.top), "pins": pins, "path": path}


def pin(cell, name):
    try:
        return cell["pins"][name]
    except KeyError:
        raise FloorplanError(f"{cell['path']}: no pin {name}") from None


def plan(core, driver, clkbuf, bias):
    core_left, core_bottom, core_right, core_top = core["box"]
    driver_left, driver_bottom, driver_right, driver_top = driver["box"]
    if driver_right - driver_left > PITCH + 1e-6:
        raise FloorplanError(f"the driver is {driver_right - driver_left:.3f} um wide, over its {PITCH} um pitch")

    # rows: drivers centred under the core, top edge a channel below it
    row_left = core_left + (core_right - core_left - CELLS * PITCH) / 2
    row_right = row_left + CELLS * PITCH
    row_bottom = core_bottom - CHANNEL - (driver_top - driver_bottom)
    clkbuf_left = row_right + CLKBUF_GAP

    # gate lines, each driver below its own cell's pair, in the order of the
    # core's switch row
    order = sorted(range(CELLS), key=lambda cell: pin(core, f"gp{cell}")[0])
    lines = []
    for place, cell in enumerate(order):
        origin = row_left + place * PITCH - driver_left
        for side in ("gp", "gn"):
            x, _ = pin(driver, side)
            start = origin + x
            end, _ = pin(core, f"{side}{cell}")
            jog = abs(end - start)
            capacitance = CHANNEL * farads_per_um("metal5", GATE_WIDTH) + jog * farads_per_um("metal4", GATE_WIDTH)
            lines.append((f"{side}{cell}", CHANNEL, jog, capacitance))

    # clk_l and vlow: the jumper from the clock buffer, and the rails along the row
    clkbuf_x = clkbuf_left - clkbuf["box"][0]
    clkbuf_y = row_bottom - clkbuf["box"][1]
    jumpers = []
    for net in ("clk_l", "vlow"):
        x_from, y_from = pin(clkbuf, net)
        _, y_to = pin(driver, net)
        length = abs(clkbuf_x + x_from - row_right) + abs(clkbuf_y + y_from - (row_bottom - driver_bottom + y_to))
        capacitance = length * farads_per_um(JUMPER_LAYER, JUMPER_WIDTH[net])
        jumpers.append((net, length, capacitance, CELLS * PITCH, CELLS * DRIVER_WIRING[net]))

    # bias: its pins straight over the core's, a channel above the core
    bias_x = pin(core, "vbn")[0] - pin(bias, "vbn")[0]
    for net in BIAS_STRAPS:
        offset = pin(core, net)[0] - pin(bias, net)[0]
        if abs(offset - bias_x) > 1e-3:
            raise FloorplanError(f"the bias's {net} pin is {offset - bias_x:+.3f} um off the core's when vbn is aligned")
    bias_y = core_top + BIAS_CHANNEL - bias["box"][1]
    straps = []
    for net, width in BIAS_STRAPS.items():
        length = bias_y + bias["box"][1] - core_top
        straps.append((net, length, length * farads_per_um("metal4", width)))

    # ivlow and en out of the bias's right edge, down its right side and the core's
    # and across to the clock buffer's bottom edge; fast down to the driver row's
    # bottom, where ctrl takes it on its right edge
    side_x = max(bias_x + bias["box"][2], core_right) + SIDE_GAP
    side = []
    for net, target in (("ivlow", "clkbuf"), ("en", "clkbuf"), ("fast", "row")):
        x_from, y_from = pin(bias, net)
        x_from += bias_x
        y_from += bias_y
        if target == "clkbuf":
            x_to, y_to = pin(clkbuf, net)
            x_to += clkbuf_x
            y_to += clkbuf_y
            length = abs(side_x - x_from) + abs(y_from - (row_bottom - SIDE_GAP)) + abs(x_to - side_x) + abs(y_to - (row_bottom - SIDE_GAP))
        else:
            length = abs(side_x - x_from) + abs(y_from - row_bottom)
        side.append((net, length, length * farads_per_um(SIDE_LAYER, SIDE_WIDTH)))
    return {
        "row": (row_left, row_bottom, row_right),
        "clkbuf_left": clkbuf_left,
        "lines": lines,
        "jumpers": jumpers,
        "bias": (bias_x, bias_y),
        "straps": straps,
        "side": side,
    }


def netlist(floorplan):
    out = [
        "* top-level wires of the macro, typed out by layout/floorplan.py from the",
        "* floorplan and the drawn leaves' pins; rails=1 adds clk_l and vlow along",
        "* the driver row for drivers simulated as schematics",
        ".subckt wires vss clk_l vlow " + " ".join(f"gp{cell} gn{cell}" for cell in range(CELLS)) + " rails=0",
    ]
    for net, length, capacitance, rail, rail_capacitance in floorplan["jumpers"]:
        out.append(f"* {net}: {length:.1f} um from the clock buffer, {rail:.1f} um along the row in the drivers")
        out.append(f"cjump_{net} {net} vss {capacitance * 1e15:.3f}f")
        out.append(f"crail_{net} {net} vss {{rails * {rail_capacitance * 1e15:.3f}f}}")
    out.append("* gate lines, channel and jog")
    for name, channel, jog, capacitance in sorted(floorplan["lines"], key=lambda line: (int(line[0][2:]), line[0][:2] == "gn")):
        out.append(f"c{name} {name} vss {capacitance * 1e15:.3f}f")
    out.append(".ends wires")
    out.append("")
    out.append("* the bias's wires: vbn, vcn and vss straight down to the core, ivlow, en and fast down the right side")
    out.append(".subckt bias_wires vss vbn vcn ivlow en fast")
    for net, length, capacitance in floorplan["straps"]:
        if net != "vss":
            out.append(f"c{net} {net} vss {capacitance * 1e15:.3f}f")
    for net, length, capacitance in floorplan["side"]:
        out.append(f"* {net}: {length:.1f} um")
        out.append(f"c{net} {net} vss {capacitance * 1e15:.3f}f")
    out.append(".ends bias_wires")
    return "\n".join(out) + "\n"


def table(floorplan):
    row_left, row_bottom, row_right = floorplan["row"]
    jogs = [line[2] for line in floorplan["lines"]]
    out = [
        "| Quantity | Value |",
        "|---|---|",
        f"| driver row | {CELLS} drivers on a {PITCH} um pitch, x = {row_left:.2f} to {row_right:.2f} um in the core's coordinates |",
        f"| channel between the core and the row | {CHANNEL} um |",
        f"| clock buffer | right of the row from x = {floorplan['clkbuf_left']:.2f} um |",
    ]
    for net, length, capacitance, rail, rail_capacitance in floorplan["jumpers"]:
        out.append(f"| {net} | {rail:.1f} um along the row inside the drivers, {length:.1f} um from the clock buffer ({capacitance * 1e15:.2f} fF) |")
    total = [line[1] + line[2] for line in floorplan["lines"]]
    out.append(f"| gate lines | {min(total):.1f} to {max(total):.1f} um, jogs {min(jogs):.1f} to {max(jogs):.1f} um |")
    bias_x, bias_y = floorplan["bias"]
    out.append(f"| bias | origin at x = {bias_x:.2f}, y = {bias_y:.2f} um in the core's coordinates |")
    for net, length, capacitance in floorplan["straps"] + floorplan["side"]:
        out.append(f"| {net} | {length:.1f} um ({capacitance * 1e15:.2f} fF) |")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("core")
    parser.add_argument("driver")
    parser.add_argument("clkbuf")
    parser.add_argument("bias")
    parser.add_argument("--table", action="store_true", help="print the floorplan as a Markdown table instead")
    arguments = parser.parse_args(argv)
    try:
        floorplan = plan(*(read_cell(path) for path in (arguments.core, arguments.driver, arguments.clkbuf, arguments.bias)))
    except FloorplanError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(table(floorplan) if arguments.table else netlist(floorplan))
    return 0


if __name__ == "__main__":
    sys.exit(main())
