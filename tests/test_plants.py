"""Each planted fault must push a checked delay outside its tolerance on its arc
(runs ngspice: two small three-path decks per plant)."""
import math
from pathlib import Path

import pytest

from evade.check.plants import PLANTS, run_plant

FITS = Path(__file__).parent / "cases" / "effort_fits_sky130A_hd_tt.json"


@pytest.mark.parametrize("name", sorted(PLANTS))
def test_plant_is_caught(kit, tmp_path, name, evidence):
    results = run_plant(name, kit, FITS, tmp_path)
    caught = [r for r in results if r.caught]
    evidence.record(f"plant.{name}.caught", len(caught))
    evidence.record(f"plant.{name}.error_pct", 100 * max((abs(r.error) for r in results
                                                         if math.isfinite(r.error)), default=0))
    assert caught, "\n".join(r.line() for r in results)
    # detection by value: both runs produced delays (a cell delay may be negative at a slow
    # input edge), the planted one is off by more than the tolerance
    for r in caught:
        assert math.isfinite(r.clean) and math.isfinite(r.planted) and r.clean != r.planted
        assert abs(r.error) > r.tolerance


def test_clean_macro_liberty_matches_spice_in_sta(tmp_path):
    """The check the Liberty plants rely on passes on the clean sample (so a catch is the
    plant's doing): OpenSTA on the clean macro reproduces the SPICE table values."""
    import json
    from evade.check.plants import SAMPLE, _spice_arc, _sta_arc
    data = json.loads(SAMPLE.with_suffix(".json").read_text())
    for frm, to in (("cin", "cout"), ("a[3]", "cout"), ("b[7]", "cout")):
        sta = _sta_arc(SAMPLE.with_suffix(".lib"), data, frm, to, tmp_path / frm)
        ref = _spice_arc(data, frm, to)
        for e in ("rise", "fall"):
            assert sta[e] == pytest.approx(ref[e], rel=2e-5), (frm, to, e)
