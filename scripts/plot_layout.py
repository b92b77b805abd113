import argparse
import os
import re
import sys

import klayout.db as db
import klayout.lay as lay
import numpy

DESIGN = "norvane"
LANE_CELL = "lane"
BOUNDARY = (100, 0)
DIE_AREA = (235, 0)
RAIL_METAL = (20, 0)
PHYSICAL_ONLY = ("DECAP", "FILLER", "TAPCELL")

# M1 is left out because it is nearly all inside the cells.
METAL_GROUPS = [
    ("M2-M3", [(20, 0), (30, 0)], 0x3366cc),
    ("M4-M5", [(40, 0), (50, 0)], 0x229944),
    ("M6-M7", [(60, 0), (70, 0)], 0xdd4422),
]
LOGIC_FILL = 0xffdd22
PHYSICAL_FILL = 0xeeeeee
POWER = 0xcccccc
LANE_FILL = 0xddeeff
OUTLINE = 0x222222
TEXT = 0x111111
WHITE = 0xffffff
COLOR_STEP = 0x11

STRAP_WIDTH = 0.1  # um
RAIL_LENGTH = 1.0  # um

# Text and spacing as fractions of the die width, lane labels of the lane width
TITLE_SIZE = 0.02
LEGEND_SIZE = 0.014
MARGIN_SIZE = 0.012
LABEL_SIZE = 0.3


def fail(message):
    sys.exit(f"plot_layout: {message}")


def lane_numbers(def_path):
    units = None
    section = []
    inside = False
    with open(def_path) as source:
        for line in source:
            if units is None and line.startswith("UNITS DISTANCE MICRONS"):
                units = int(line.split()[3])
            if line.startswith("COMPONENTS"):
                inside = True
            elif line.startswith("END COMPONENTS"):
                break
            elif inside:
                section.append(line)
    if units is None:
        fail(f"no UNITS in {def_path}")

    # Lane number by placement origin in DEF units
    numbers = {}
    placed = re.compile(r"-\s+(\S+)\s+(\S+)\s.*?\+\s*(?:PLACED|FIXED)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)", re.S)
    for statement in "".join(section).split(";"):
        match = placed.search(statement)
        if not match or match.group(2) != LANE_CELL:
            continue
        name = match.group(1).replace("\\", "")
        index = re.search(r"\[(\d+)\]", name)
        if not index:
            fail(f"lane instance {name} has no index")
        numbers[(int(match.group(3)), int(match.group(4)))] = int(index.group(1))
    return numbers, units


def cell_boxes(layout, cell, boundary):
    kinds = {}
    for instance in cell.each_inst():
        index = instance.cell_index
        if index not in kinds:
            child = layout.cell(index)
            if child.shapes(boundary).is_empty():
                kinds[index] = None
            else:
                kinds[index] = child.name.startswith(PHYSICAL_ONLY)
        if kinds[index] is not None:
            yield instance.bbox(boundary), kinds[index]


def split_power(layout, region, spec, row_edges):
    # The GDS carries no net names, so the grid is told apart by shape. Straps are
    # wider than any signal wire and the M2 followpins are centred on row edges.
    strap = round(STRAP_WIDTH / layout.dbu)
    rail = round(RAIL_LENGTH / layout.dbu)
    grid = []
    signal = []
    for polygon in region.each():
        box = polygon.bbox()
        if min(box.width(), box.height()) >= strap:
            grid.append(polygon)
        elif spec == RAIL_METAL and box.width() >= rail and box.center().y in row_edges:
            grid.append(polygon)
        else:
            signal.append(polygon)
    return db.Region(grid), db.Region(signal)


def text(layout, string, height, x, y, anchor="center"):
    generator = db.TextGenerator.default_generator()
    region = generator.text(string, layout.dbu, height / generator.dheight())
    box = region.bbox()
    left = box.left if anchor == "left" else box.center().x
    return region.moved(round(x / layout.dbu) - left, round(y / layout.dbu) - box.center().y)


def main():
    parser = argparse.ArgumentParser(description="PNG of the routed logic from a flow run")
    parser.add_argument("run", help="WORK_HOME of the flow run")
    parser.add_argument("output")
    parser.add_argument("--pixels", type=int, default=1000)
    args = parser.parse_args()

    results = os.path.join(args.run, "results", "asap7", DESIGN, "base")
    gds = os.path.join(results, "6_final.gds")
    def_path = os.path.join(results, "6_final.def")
    for path in (gds, def_path):
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            fail(f"missing or empty {path}")

    # READ
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"cannot read {gds}: {str(error).splitlines()[0]}")
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].dbbox().empty():
        fail(f"{gds} has no single non-empty top cell")
    top = tops[0]
    die = top.dbbox()
    lane = layout.cell(LANE_CELL)
    if lane is None:
        fail(f"no {LANE_CELL} cell in {gds}")
    numbers, def_units = lane_numbers(def_path)
    title_height = TITLE_SIZE * die.width()
    legend_height = LEGEND_SIZE * die.width()
    margin = MARGIN_SIZE * die.width()

    plot = layout.create_cell("plot")
    free_layers = iter(range(1000, 1100))

    def plot_layer():
        return layout.layer(next(free_layers), 0)

    # TOP CELLS
    boundary = layout.layer(*BOUNDARY)
    logic = plot_layer()
    physical = plot_layer()
    row_edges = set()
    for box, is_physical in cell_boxes(layout, top, boundary):
        plot.shapes(physical if is_physical else logic).insert(box)
        row_edges.update((box.bottom, box.top))

    # ROUTING
    routing = []
    power = plot_layer()
    for name, specs, color in METAL_GROUPS:
        signal_layer = plot_layer()
        for spec in specs:
            shapes = db.RecursiveShapeIterator(layout, top, layout.layer(*spec))
            shapes.unselect_cells([lane.cell_index()])
            grid, signal = split_power(layout, db.Region(shapes), spec, row_edges)
            plot.shapes(signal_layer).insert(signal)
            plot.shapes(power).insert(grid)
        routing.append((name, signal_layer, color))

    # LANES
    die_area = layout.layer(*DIE_AREA)
    lane_box = lane.bbox(die_area)
    if lane_box.empty():
        lane_box = lane.bbox()
    lane_fill = plot_layer()
    outline = plot_layer()
    halo = plot_layer()
    label = plot_layer()
    found = 0
    for instance in top.each_inst():
        if instance.cell_index != lane.cell_index():
            continue
        placed = lane_box.transformed(instance.cplx_trans)
        origin = (round(placed.left * layout.dbu * def_units), round(placed.bottom * layout.dbu * def_units))
        if origin not in numbers:
            fail(f"no DEF lane at {origin[0] / def_units:.3f}, {origin[1] / def_units:.3f} um")
        plot.shapes(lane_fill).insert(placed)
        plot.shapes(outline).insert(placed)
        center = placed.center().to_dtype(layout.dbu)
        label_height = LABEL_SIZE * lane_box.width() * layout.dbu
        number = text(layout, str(numbers[origin]), label_height, center.x, center.y)
        plot.shapes(label).insert(number)
        plot.shapes(halo).insert(number.sized(round(0.09 * label_height / layout.dbu)))
        found += 1
    if found == 0:
        fail(f"no {LANE_CELL} instances in {gds}")

    # TITLE AND LEGEND
    frame = plot_layer()
    plot.shapes(frame).insert(top.bbox(die_area) if not top.bbox(die_area).empty() else top.bbox())
    title = f"{DESIGN} routed top, ASAP7, {die.width():.0f} x {die.height():.0f} um, {found} lanes"
    plot.shapes(label).insert(text(layout, title, title_height, die.center().x, die.top + margin + title_height / 2))

    entries = [(name, signal_layer) for name, signal_layer, color in routing]
    entries += [("power grid", power), ("logic cells", logic), ("fill, decap, tap", physical), ("lane macro", lane_fill)]
    middle = die.bottom - margin - title_height / 2
    left = 0.0
    legend = []
    for name, target in entries:
        box = db.DBox(left, middle - legend_height / 2, left + legend_height * 1.5, middle + legend_height / 2)
        words = text(layout, name, legend_height, box.right + legend_height * 0.4, middle, anchor="left")
        legend.append((target, box, words))
        left = words.bbox().right * layout.dbu + legend_height * 1.4

    # Legend row centred under the die
    shift = die.center().x - (left - legend_height * 1.4) / 2
    for target, box, words in legend:
        box = box.moved(shift, 0)
        plot.shapes(target).insert(box)
        if target == lane_fill:
            plot.shapes(outline).insert(box)
        plot.shapes(label).insert(words.moved(round(shift / layout.dbu), 0))

    # DRAWING
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    cellview = view.show_layout(layout, False)
    view.select_cell(plot.cell_index(), cellview)
    view.clear_layers()
    view.max_hier()

    def show(target, fill, frame_color=None, width=1):
        node = lay.LayerPropertiesNode()
        info = layout.get_info(target)
        node.source = f"{info.layer}/{info.datatype}@{cellview + 1}"
        node.fill_color = fill if fill is not None else WHITE
        node.frame_color = frame_color if frame_color is not None else fill
        node.dither_pattern = 0 if fill is not None else 1
        node.width = width
        view.insert_layer(view.end_layers(), node)

    # The last entry in the list is drawn on top. The logic cells go above the
    # routing because they would otherwise vanish under the bus wiring.
    show(lane_fill, LANE_FILL)
    show(physical, PHYSICAL_FILL)
    show(power, POWER)
    for name, signal_layer, color in routing:
        show(signal_layer, color)
    show(logic, LOGIC_FILL)
    show(frame, None, OUTLINE)
    show(outline, None, OUTLINE, width=2)
    show(halo, WHITE)
    show(label, TEXT)

    # IMAGE
    extent = plot.dbbox().enlarged(margin, margin)
    height = max(1, round(args.pixels * extent.height() / extent.width()))
    pixels = view.get_pixels_with_options(args.pixels, height, 1, 2, 0, extent)

    # Round the antialiased colours to steps of 0x11 to keep the PNG small. The
    # fills are chosen on that grid, so they come out unchanged.
    data = pixels.to_bytes()
    argb = numpy.frombuffer(data[8:], dtype=numpy.uint8).reshape(-1, 4).copy()
    argb[:, :3] = numpy.rint(argb[:, :3] / COLOR_STEP) * COLOR_STEP
    lay.PixelBuffer.from_bytes(data[:8] + argb.tobytes()).write_png(args.output)
    size = os.path.getsize(args.output) // 1024
    print(f"plot_layout: {args.output}, {die.width():.1f} x {die.height():.1f} um, {found} lanes, {size} kB")


if __name__ == "__main__":
    main()
