import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="PNG of the routed logic from a flow run")
    parser.add_argument("run", help="WORK_HOME of the flow run")
    parser.add_argument("output")
    parser.add_argument("--pixels", type=int, default=900)
    args = parser.parse_args()

    gds = os.path.join(args.run, "results", "asap7", "norvane", "base", "6_final.gds")
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: no {gds}")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        sys.exit("plot_layout: FLOW_HOME is not set")
    layer_properties = os.path.join(flow_home, "platforms", "asap7", "KLayout", "asap7.lyp")

    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    if box.empty():
        sys.exit(f"plot_layout: {gds} is empty")

    # DRAWING
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties)
    # Only the routing metals M2 to M7 are drawn: the wells, implants and
    # the boundary cover the whole die and hide the wires.
    routing = {20, 30, 40, 50, 60, 70}
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = node.source_layer in routing and node.source_datatype == 0
        layers.next()
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))

    height = max(1, round(args.pixels * box.height() / box.width()))
    view.save_image(args.output, args.pixels, height)
    print(f"plot_layout: {args.output}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
