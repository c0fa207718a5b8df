"""The selection page (evade/views/select.py): the Pareto front and the smallest adder for a
delay target, on hand-made points whose areas and delays all differ, in both orders; a
folder without macros fails."""
import pytest

from evade import EvadeError


def _p(name, area, delay):
    return dict(cell=name, area=area, delay_ps=delay)


# A is smallest and slowest, C largest and fastest, B between; D is dominated by B (larger
# and slower); E ties B exactly (an identical circuit) and is kept with it
POINTS = [_p("A", 100.0, 900.0), _p("B", 120.0, 700.0), _p("C", 150.0, 600.0),
          _p("D", 130.0, 750.0), _p("E", 120.0, 700.0)]


@pytest.mark.parametrize("order", [1, -1])
def test_pareto_front_in_both_orders(order):
    from evade.views.select import pareto
    front = [p["cell"] for p in pareto(POINTS[::order])]
    assert front == ["A", "B", "E", "C"]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("target, want", [(950.0, "A"), (900.0, "A"), (899.9, "B"),
                                          (700.0, "B"), (650.0, "C"), (600.0, "C"),
                                          (599.9, None)])
def test_smallest_meeting_a_target(order, target, want):
    """The smallest area whose delay is within the target (min area, not max; delay <= target,
    not >=): at the target exactly, just past it and just inside."""
    from evade.views.select import smallest_meeting
    got = smallest_meeting(POINTS[::order], target)
    assert (got["cell"] if got else None) == want


def test_targets_span_the_family():
    from evade.views.select import targets
    t = targets(POINTS)
    assert t[0] == 600 and t[-1] == 900 and len(t) == 4


def test_empty_folder_fails(kit, tmp_path):
    from evade.views.select import points_of
    with pytest.raises(EvadeError, match="no macro data"):
        points_of(kit, tmp_path)
