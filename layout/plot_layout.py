"""Layout plot of the MDAC core."""

import argparse
import os
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay

HIDDEN = {(235, 4), (68, 16), (69, 16), (70, 16), (71, 16), (72, 16)}


def source_commit(paths):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", *paths], capture_output=True,
                             text=True, check=True).stdout.strip()
    return commit + ("-dirty" if changed else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    # Name the run in the caption
    commit = source_commit(["layout/mdac_core.tcl"])
    caption = f"mdac_core from make layout at commit {commit}, drawn by layout/plot_layout.py"
    print(f"plot_layout: {args.gds} -> {args.png}")
    print(f"plot_layout: caption '{caption}'")

    # Load the layout with the PDK's layer colours
    view = lay.LayoutView()
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(props)

    # Write the caption under the cell as polygons, so it scales with the picture
    box = top.bbox()
    height = box.height() * layout.dbu
    generator = db.TextGenerator.default_generator()
    text = generator.text(caption, layout.dbu, height * 0.03 / (generator.height() * generator.dbu()))
    text.move(box.left, box.bottom - round(height * 0.08 / layout.dbu))
    caption_layer = layout.layer(db.LayerInfo(1000, 0, "caption"))
    top.shapes(caption_layer).insert(text)
    node = lay.LayerPropertiesNode()
    node.source = "1000/0@1"
    node.fill_color = 0x000000
    node.frame_color = 0x000000
    node.dither_pattern = 0
    view.insert_layer(view.end_layers(), node)

    # Hide the boundary and the pin shapes under the labels
    iterator = view.begin_layers()
    while not iterator.at_end():
        layer = iterator.current()
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
        iterator.next()

    # Render on white
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    full = top.bbox()
    aspect = full.height() / full.width()
    view.save_image(args.png, args.width, int(args.width * aspect))
    print(f"plot_layout: wrote {args.png} ({os.path.getsize(args.png) // 1024} kB)")


if __name__ == "__main__":
    sys.exit(main())
