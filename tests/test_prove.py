"""The committed sample macro's tables at a slew/load point they never saw, against a fresh
transistor-level run of the whole adder (runs ngspice)."""
import json
import shutil
from pathlib import Path

from evade.check.prove import MACRO_TOLERANCE, macro_unseen

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "samples" / "knowles_w8_fo1_2_4_p1.json"
FITS = Path(__file__).parent / "cases" / "effort_fits_sky130A_hd_tt.json"


def test_sample_macro_at_unseen_point(kit, tmp_path):
    views = tmp_path / "views"
    (views / "data").mkdir(parents=True)
    shutil.copy(SAMPLE, views / "data" / SAMPLE.name)
    fits = json.loads(FITS.read_text())
    r = macro_unseen(kit, fits, 8, views, tmp_path / "spice", fos=[(1, 2, 4)], points=["p1"],
                     progress=False)
    m = r["macros"]["knowles_w8_fo1_2_4_p1"]
    assert m["points"] == 97 * 4          # every arc, four tables, one unseen point
    assert abs(m["worst_delay"][0]) <= MACRO_TOLERANCE, m["worst_delay"]
