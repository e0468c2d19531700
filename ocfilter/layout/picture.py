"""A PNG of a GDS for the datasheet (KLayout's LayoutView in batch, no display)."""
from __future__ import annotations

from pathlib import Path

# sky130 GDS layer/datatype -> colour (drawing layers a designer reads the picture by)
COLOURS = {
    (64, 20): 0xb0e0b0,  # nwell
    (65, 20): 0x00a000,  # diff
    (65, 44): 0x006000,  # tap
    (66, 20): 0xd02020,  # poly
    (67, 20): 0x9090ff,  # li1
    (68, 20): 0x2040ff,  # met1
    (69, 20): 0xd040d0,  # met2
    (70, 20): 0x00c0c0,  # met3
    (68, 44): 0x202020,  # via1
    (69, 44): 0x404040,  # via2
}


def render(gds: Path, png: Path, width: int = 1600, height: int = 1000,
           box: tuple[float, float, float, float] | None = None) -> Path:
    """Write png of the GDS's top cell, all hierarchy levels, the layers above; box (um) zooms."""
    import klayout.db as kdb
    import klayout.lay as lay
    lv = lay.LayoutView()
    lv.load_layout(str(gds), True)
    lv.max_hier()
    it = lv.begin_layers()
    while not it.at_end():
        lp = it.current()
        key = (lp.source_layer, lp.source_datatype)
        lp.visible = key in COLOURS
        if lp.visible:
            lp.fill_color = lp.frame_color = COLOURS[key]
            lp.dither_pattern = 5 if key[1] == 20 else 0
        lv.set_layer_properties(it, lp)
        it.next()
    lv.set_config("background-color", "#ffffff")
    if box:
        lv.zoom_box(kdb.DBox(*box))
    else:
        lv.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    lv.save_image(str(png), width, height)
    return png
