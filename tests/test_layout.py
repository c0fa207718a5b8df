"""The layout spine in CI (issue 17): the 8-bit (1,2,4) p1 adder placed and routed
bit-sliced, DRC, extraction, LVS, both SPEF read by OpenSTA, STA against ngspice on the
extracted netlists; every check with its planted miss."""
import pytest

from evade.layout.spine import CHECKS, adder_point, failed_checks, run_spine


@pytest.fixture(scope="module")
def spine(kit, main_job, tmp_path_factory):
    from evade.sizing.run import load_fits
    it = adder_point(kit, load_fits(main_job / "effort_fits.json"), 8, (1, 2, 4), "p1")
    return run_spine(kit, it, tmp_path_factory.mktemp("layout") / it.cell,
                     progress=False, spice_launches="sta")


def test_spine_checks_hold(spine, evidence):
    """DRC 0, LVS match, no cell moved off its bit column, the netlist kept, both SPEF read
    silently with every net annotated."""
    for k, v in spine["checks"].items():
        if not isinstance(v, list):
            evidence.record(f"layout.{k}", v)
    for k, v in spine["steps"].items():
        evidence.record(f"layout.seconds.{k}", v)
    assert failed_checks(spine["checks"]) == []


def test_planted_drc_sliver_is_caught(spine, evidence):
    """A 0.1 um met1 square (below met1's width and area rules) gives DRC errors there."""
    evidence.record("layout.plant.drc_errors", spine["checks"]["drc_plant_errors"])
    assert spine["checks"]["drc_plant_errors"] >= 1
    assert {"met1.1", "met1.6"} & set(spine["checks"]["drc_plant_kinds"])


def test_planted_lvs_miswire_is_caught(spine, evidence):
    evidence.record("layout.plant.lvs_match", spine["checks"]["lvs_miswire_match"])
    assert spine["checks"]["lvs_match"] == 1 and spine["checks"]["lvs_miswire_match"] == 0


def test_planted_spef_net_removed_is_named(spine, evidence):
    plant = spine["spef_plant"]
    evidence.record("layout.plant.spef_named", int(plant["named"]))
    assert plant["missing"] == [plant["net"]]


def test_extracted_wires_slow_every_arrival(spine, evidence):
    """Independent physics: parasitics only add load and resistance. On every output edge
    SPICE on the laid-out cells (their own parasitics, no wires) is slower than on the
    schematic, the wires' C makes it slower still, and R no faster. STA against SPICE is
    recorded (the report states it; the specification sets no limit)."""
    sp = spine["spice"]
    for key, (sch, _) in sp["schematic"].items():
        cells = sp["cells_extracted"][key][0]
        c, rc = sp["extracted_c"][key][0], sp["extracted_rc"][key][0]
        evidence.record(f"layout.wire_slowdown_pct.{key[0]}_{key[1]}", 100 * (c - cells) / cells)
        assert sch < cells < c <= rc, (key, sch, cells, c, rc)
    for (lib, sp_name), arr in spine["sta"].items():
        ref = "schematic" if sp_name == "none" else "extracted_rc"
        for key, (v, _) in arr.items():
            r = sp[ref][key][0]
            evidence.record(f"layout.sta_{lib}_{sp_name}_pct.{key[0]}_{key[1]}", 100 * (v - r) / r)


def test_each_check_fails_just_past_its_limit():
    """Every spine check, set one step past its bound on its side, is reported failed; at the
    bound it passes."""
    good = {k: g.bound for k, g in CHECKS.items()}
    assert failed_checks(good) == []
    for k, g in CHECKS.items():
        step = 0.001 if isinstance(g.bound, float) else 1
        bad = dict(good, **{k: g.bound + step if g.side == "max" else g.bound - step})
        assert [x.split(" = ")[0] for x in failed_checks(bad)] == [k]


def _adder():
    from evade.knowles import build_adder
    from evade.sizing.model import SIZE_IN
    return build_adder((1, 2, 4), (1.0, 1.0), size_in=SIZE_IN)


def test_placement_is_bit_sliced(kit):
    """Every cell inside its bit's column and its level's band; each lateral net driven at
    prefix level j spans 2^j bit pitches (read back from the computed x positions)."""
    from evade.layout.place import plan
    ad = _adder()
    pl = plan(kit, ad)
    cells = dict(ad.cells())
    col0 = min(d["col"] for d in cells.values())
    column, row = {}, {}
    for name, cell, x, y in pl.insts:
        c = int((x - pl.core[0]) // pl.pitch)
        r = round((y - pl.core[1]) / pl.row_h)
        assert c == cells[name]["col"] - col0, name
        first, n = pl.bands[cells[name]["row"]]
        assert first <= r < first + n, name
        assert x + kit.cell(cell).area / pl.row_h <= pl.core[0] + (c + 1) * pl.pitch + 1e-6
        column[name] = c
    levels = len(ad.fo)
    lateral = 0
    for name, d in cells.items():
        if d["row"] >= levels:
            continue  # the sum row's carry-in wires and the cout cell's are one pitch
        sinks = [n for n, e in cells.items() if n != name and d["out_net"] in
                 [v for p, v in e["pins"].items() if p != e["out_pin"]]]
        span = max(abs(column[s] - column[name]) for s in sinks)
        if span:
            lateral += 1
            assert span == 2 ** d["row"], (name, span)
    assert lateral >= 10


def test_power_pins_stripped_and_netlist_compared(kit):
    """The layout netlist loses every USE_POWER_PINS block and nothing else; a DEF that keeps
    the generator's connections matches, one with two pins swapped is reported by name."""
    from evade.layout.netlist import connections, netlist_mismatches, strip_power_pins
    ad = _adder()
    v = strip_power_pins(ad.verilog())
    assert ".VPWR(" not in v and "inout" not in v and "`ifdef" not in v
    assert v.count("sky130_fd_sc_hd__") == ad.verilog().count("sky130_fd_sc_hd__") == 65
    conn = connections(ad)
    comps = {n: (c, 0, 0, "N", "PLACED") for n, (c, _) in conn.items()}
    comps["TAP_0_0"] = ("sky130_fd_sc_hd__tapvpwrvgnd_1", 0, 0, "N", "FIRM")
    nets = {}
    for n, (_, pins) in conn.items():
        for p, net in pins.items():
            nets.setdefault(net, []).append((n, p))
    assert netlist_mismatches(ad, comps, nets) == []
    inst = "C1_2_G"
    a, b = sorted(conn[inst][1])[:2]
    na, nb = conn[inst][1][a], conn[inst][1][b]
    nets[na] = [(i, p if (i, p) != (inst, a) else b) for i, p in nets[na]]
    nets[nb] = [(i, p if (i, p) != (inst, b) else a) for i, p in nets[nb]]
    bad = netlist_mismatches(ad, comps, nets)
    assert len(bad) == 2 and all(inst in x for x in bad), bad
