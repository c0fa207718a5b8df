"""Each planted fault must push a checked delay outside its tolerance on its arc
(runs ngspice: two small three-path decks per plant)."""
from pathlib import Path

import pytest

from evade.check.plants import PLANTS, run_plant

FITS = Path(__file__).parent / "cases" / "effort_fits_sky130A_hd_tt.json"


@pytest.mark.parametrize("name", sorted(PLANTS))
def test_plant_is_caught(kit, tmp_path, name):
    results = run_plant(name, kit, FITS, tmp_path)
    caught = [r for r in results if r.caught]
    assert caught, "\n".join(r.line() for r in results)
    # detection by value: both runs produced delays, the planted one is off by > tolerance
    for r in caught:
        assert r.clean > 0 and r.planted > 0 and abs(r.error) > r.tolerance
