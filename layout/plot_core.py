# ---------------------------------------------------------------------------
# plot_core.py  pictures of the drawn redsa and ctx_select
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
STYLE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
CELLS = ("redsa", "ctx_select")
PIXELS_PER_UM = 60
TITLE_LAYER = (255, 0)

# Layers shown, with solid fills so that the pictures stay small
SHOWN = {
    (31, 0): 0x2f4f2f,   # NWell
    (14, 0): 0x5a4a20,   # pSD
    (1, 0):  0x2e8b57,   # Activ
    (5, 0):  0xc8553d,   # GatPoly
    (6, 0):  0x101010,   # Cont
    (8, 0):  0x4f7fd0,   # Metal1
    (19, 0): 0xe0e0e0,   # Via1
    (10, 0): 0xb0b0b0,   # Metal2
    (29, 0): 0xffffff,   # Via2
    (30, 0): 0xe05050,   # Metal3
    TITLE_LAYER: 0xffffff,
}


def picture(cell_name):
    gds = ROOT / "build/layout" / f"{cell_name}.gds"
    if not gds.exists():
        sys.exit(f"{gds} is missing; run make layout first")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell_name)
    box = top.bbox()

    # Cell name under the drawing, as polygons
    height = 1.2
    title = db.TextGenerator.default_generator().text(cell_name, layout.dbu, height)
    title.move(box.left, box.bottom - round(1.8 / layout.dbu))
    top.shapes(layout.layer(*TITLE_LAYER)).insert(title)

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.clear_layers()
    for (number, datatype), colour in SHOWN.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 0
        node.transparent = (number, datatype) not in ((6, 0), (19, 0), (29, 0), TITLE_LAYER)
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    full = top.dbbox()
    view.zoom_box(full.enlarged(0.5, 0.5))
    width = round((full.width() + 1) * PIXELS_PER_UM)
    height_px = round((full.height() + 1) * PIXELS_PER_UM)
    out = ROOT / "doc" / f"layout_{cell_name}.png"
    view.save_image(str(out), width, height_px)
    print(f"{out.relative_to(ROOT)}: {out.stat().st_size // 1024} kB")


if __name__ == "__main__":
    for name in CELLS:
        picture(name)
