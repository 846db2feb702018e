# ============================================================================
# layout_png.py   Small PNG of a drawn block from its GDS
# ============================================================================
import sys

import klayout.db as db
import klayout.lay as lay

# IHP SG13G2 drawing layers (layer number: colour)
COLOURS = {
    1:   "#00cc66",  # Activ
    5:   "#cc0000",  # GatPoly
    6:   "#606060",  # Cont
    8:   "#3355ff",  # Metal1
    10:  "#cc33cc",  # Metal2
    30:  "#ff9900",  # Metal3
    50:  "#88cc00",  # Metal4
    67:  "#8888ff",  # Metal5
    126: "#886644",  # TopMetal1
    36:  "#ff66aa",  # MIM
    31:  "#66aaff",  # NWell
    19:  "#2299aa",  # Via1
    29:  "#aa7700",  # Via2
    49:  "#557700",  # Via3
    66:  "#4444aa",  # Via4
    125: "#bb77ff",  # TopVia1
}


def render(gds, png, width=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    layout = view.cellview(0).layout()

    view.clear_layers()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 0 or info.layer not in COLOURS:
            continue
        node = lay.LayerPropertiesNode()
        node.source = f"{info.layer}/{info.datatype}@1"
        colour = int(COLOURS[info.layer][1:], 16)
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    if box.empty() or box.width() <= 0:
        raise SystemExit(f"{gds}: empty layout")
    height = max(100, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: python3 -m havcap.layout_png LAYOUT.gds OUT.png [WIDTH]")
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 1000)
