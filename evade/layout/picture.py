"""A PNG of a layout's GDS, drawn by KLayout in batch with the kit's layer properties.

This file is also the script KLayout runs (`klayout -zz -r picture.py -rd evade_gds=...`):
KLayout's own Python has no evade package, so the top level imports only the standard
library."""
from __future__ import annotations

from pathlib import Path

WIDTH_PX = 1600
HIDDEN_DATATYPES = (5, 16, 59)      # GDS label, pin and pin-label purposes of the kit
HIDDEN_LAYERS = (235, 236)          # prBoundary, boundary


def png(gds: Path, top: str, out_png: Path, kit=None, width: int = WIDTH_PX):
    """Draw cell `top` of `gds` into `out_png` (`width` pixels wide, height by aspect, every
    hierarchy level shown); return the step."""
    from evade import EvadeError
    from evade.kit import Kit
    from evade.layout.flow import run_step, tool
    kit = kit or Kit()
    out_png = Path(out_png).resolve()
    lyp = kit.layout_path("klayout_lyp")
    cmd = [tool("klayout"), "-zz",
           "-rd", f"evade_gds={Path(gds).resolve()}", "-rd", f"evade_top={top}",
           "-rd", f"evade_png={out_png}", "-rd", f"evade_lyp={lyp}",
           "-rd", f"evade_width={width}", "-r", str(Path(__file__).resolve())]
    out_png.unlink(missing_ok=True)
    step = run_step("picture", cmd, out_png.parent)
    if step.facts.get("done") != "1" or not out_png.exists():
        raise EvadeError(f"layout step picture wrote no {out_png.name} (log {step.log})")
    return step


def _render(gds: str, top: str, out: str, lyp: str, width: int) -> None:
    import pya
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")   # net labels cover the picture
    view.load_layout(gds, False)
    cv = view.active_cellview()
    if not cv.layout().has_cell(top):
        raise RuntimeError(f"no cell {top} in {gds}")
    cv.cell_name = top
    view.load_layer_props(lyp)
    # pin, label and boundary layers outline every cell and hide the drawing under them
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        if node.source_datatype in HIDDEN_DATATYPES or node.source_layer in HIDDEN_LAYERS:
            node.visible = False
        it.next()
    view.max_hier()
    view.zoom_fit()
    box = cv.layout().cell(top).dbbox()
    height = max(1, round(width * box.height() / max(box.width(), 1e-9)))
    view.save_image_with_options(out, width, height, 0, 0, 0, pya.DBox(), False)
    print(f"EVADE png_size {width}x{height}")
    print("EVADE done 1")


if __name__ == "__main__" and "evade_gds" in globals():
    _render(evade_gds, evade_top, evade_png, evade_lyp, int(evade_width))  # noqa: F821
