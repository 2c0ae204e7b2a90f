"""Integrator layout picture."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour and frame colour, drawn bottom up
LAYERS = [
    ((31, 0), 0xD8F0D8, 0x60A060, "NWell"),
    ((1, 0), 0x40B040, 0x208020, "Activ"),
    ((5, 0), 0xE03030, 0xA01010, "GatPoly"),
    ((8, 0), 0x3060E0, 0x1030A0, "Metal1"),
    ((10, 0), 0xC060C0, 0x803080, "Metal2"),
    ((30, 0), 0xE0A020, 0xA06010, "Metal3"),
    ((50, 0), 0x20B0B0, 0x107070, "Metal4"),
    ((67, 0), 0x808080, 0x404040, "Metal5"),
    ((36, 0), 0xF0E060, 0xA09020, "MIM"),
    ((126, 0), 0x603000, 0x301800, "TopMetal1"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    print(f"plot: reading {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, False)
    view.max_hier()
    view.clear_layers()
    layout = view.cellview(0).layout()
    for (layer, datatype), fill, frame, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = 1 if layer in (67, 126, 31) else 0
        props.transparent = layer in (67, 126, 36)
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.box()
    height = int(args.width * box.height() / box.width())
    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    view.save_image(args.png, args.width, height)
    top = layout.top_cell()
    size = top.dbbox()
    print(f"plot: {top.name} is {size.width():.1f} x {size.height():.1f} um, "
          f"wrote {args.png} ({os.path.getsize(args.png)} bytes)")


if __name__ == "__main__":
    main()
