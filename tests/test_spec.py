"""Spec values pinned (issue 18 part 2): what the project actually uses and writes, against the
kit's Liberty header (parsed here by its own regexes) and against tests/cases/spec_values.toml.

No tool runs: where a value is only visible in a file handed to OpenSTA, OpenROAD, Magic or
ngspice, the tool call is intercepted after the file is written and the file is read."""
import json
import os
import re
import subprocess
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
SPEC = tomllib.loads((CASES / "spec_values.toml").read_text())
FITS = CASES / "effort_fits_sky130A_hd_tt.json"
SAMPLES = ROOT / "samples"
# unit spellings -> SI, kept here so the project's own table is not the reference
UNITS = {"ns": 1e-9, "ps": 1e-12, "pf": 1e-12, "ff": 1e-15, "v": 1.0, "mv": 1e-3}
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")
STRING_UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
                "leakage_power_unit")


def spec(section, key):
    return SPEC[section][key]["value"]


def si(text):
    m = re.fullmatch(r"([0-9.]*)([a-zA-Z]+)", text.strip().strip('"'))
    return float(m.group(1) or 1) * UNITS[m.group(2).lower()]


def header(text):
    """Liberty text up to the first cell group."""
    m = re.search(r"^\s*cell\s*\(", text, re.M)
    return text[:m.start()] if m else text


def attr(head, name):
    """One simple attribute of the library group, unquoted; exactly one occurrence."""
    found = re.findall(rf"^\s*{name}\s*:\s*([^;]+?)\s*;", head, re.M)
    assert len(found) == 1, f"{name}: {len(found)} occurrences in the header"
    return found[0].strip('"')


def cap_unit(head):
    m = re.search(r"capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*\"?(\w+)\"?\s*\)", head)
    return float(m.group(1)), m.group(2)


def op_conditions(head):
    m = re.search(r"operating_conditions\s*\(\s*\"?(\w+)\"?\s*\)\s*\{([^}]*)\}", head)
    vals = dict(re.findall(r"(\w+)\s*:\s*([0-9.eE+-]+)\s*;", m.group(2)))
    return m.group(1), {k: float(vals[k]) for k in ("process", "voltage", "temperature")}


@pytest.fixture(scope="module")
def kit_head():
    return header((Path(os.environ["PDK_ROOT"]) / spec("kit_header", "liberty")).read_text(
        errors="replace")[:400_000])


@pytest.fixture(scope="module")
def adder8():
    from evade.knowles import build_adder
    return build_adder((1, 2, 4), (1.0, 1.0), size_in=2.0)


class _Stop(Exception):
    """Raised in place of a tool run, once its input files are written."""


def _stop(seen):
    def run(*args, **kw):
        seen.append((args, kw))
        raise _Stop
    return run


def _num(pattern, text):
    m = re.search(pattern, text, re.M)
    assert m, pattern
    return float(m.group(1))


# ---- the spec file itself -------------------------------------------------------------------
def test_spec_file_every_value_has_one_line_source():
    for sec, rows in SPEC.items():
        for key, row in rows.items():
            assert set(row) == {"value", "source"}, f"{sec}.{key}"
            assert row["source"].strip() and "\n" not in row["source"], f"{sec}.{key}"


# ---- thresholds, derate, units ----------------------------------------------------------------
def test_thresholds_derate_units_project_vs_kit_header_vs_spec(kit, kit_head):
    cv = kit.conventions
    assert kit.liberty == Path(os.environ["PDK_ROOT"]) / spec("kit_header", "liberty"), \
        "Liberty the project reads its conventions from"
    for name in THRESHOLDS:
        head_v = float(attr(kit_head, name))
        assert head_v == spec("kit_header", name), f"kit header {name} vs spec"
        edge = name.rsplit("_", 1)[1]
        if name.startswith("slew"):
            lo, hi = cv.slew_thresholds(edge)
            used = lo if "_lower_" in name else hi
        else:
            used = cv.delay_threshold(edge, name.split("_")[0])
        assert used == pytest.approx(head_v / 100, abs=1e-12), f"project {name}"
    derate = float(attr(kit_head, "slew_derate_from_library"))
    assert derate == spec("kit_header", "slew_derate_from_library"), "kit slew derate vs spec"
    assert cv.slew_derate == derate, "project slew derate"
    for name in STRING_UNITS:
        assert attr(kit_head, name) == spec("kit_header", name), f"kit {name} vs spec"
    assert cv.time_unit == pytest.approx(si(attr(kit_head, "time_unit"))), "project time unit"
    assert cv.voltage_unit == pytest.approx(si(attr(kit_head, "voltage_unit"))), \
        "project voltage unit"
    val, unit = cap_unit(kit_head)
    assert [val, unit] == spec("kit_header", "capacitive_load_unit"), "kit cap unit vs spec"
    assert cv.cap_unit == pytest.approx(val * UNITS[unit.lower()]), "project cap unit"
    for name, used in (("nom_voltage", cv.nom_voltage), ("nom_temperature", cv.nom_temperature)):
        assert float(attr(kit_head, name)) == spec("kit_header", name), f"kit {name} vs spec"
        assert used == spec("kit_header", name), f"project {name}"
    assert float(attr(kit_head, "nom_process")) == spec("kit_header", "nom_process")
    from evade.cells.grid import max_transition
    assert float(attr(kit_head, "default_max_transition")) == \
        spec("kit_header", "default_max_transition"), "kit default_max_transition vs spec"
    assert max_transition(kit) == pytest.approx(
        spec("kit_header", "default_max_transition") * 1e-9), "project max transition (s)"


# ---- corner ---------------------------------------------------------------------------------
def test_corner_kit_description_and_liberty_name(kit, kit_head):
    assert kit.name == spec("corner", "kit_description"), "default kit description"
    assert kit.desc["corner"] == spec("corner", "process"), "kit description corner"
    assert kit.desc["model_section"] == spec("corner", "model_section"), "SPICE model section"
    assert kit.desc["model_lib"] == spec("corner", "model_lib"), "SPICE model library"
    m = re.search(r"__(\w+?)_(\d+)C_(\d+)v(\d+)\.lib$", kit.desc["liberty"])
    assert m, kit.desc["liberty"]
    assert m.group(1) == spec("corner", "process"), "Liberty file name: process"
    assert float(m.group(2)) == spec("corner", "temperature_c"), "Liberty file name: temperature"
    assert float(f"{m.group(3)}.{m.group(4)}") == spec("corner", "voltage_v"), \
        "Liberty file name: voltage"
    name, oc = op_conditions(kit_head)
    assert name == attr(kit_head, "default_operating_conditions") == \
        spec("kit_header", "default_operating_conditions"), "kit operating conditions name"
    assert oc == spec("kit_header", "operating_conditions"), "kit operating_conditions group"
    assert (oc["temperature"], oc["voltage"]) == (spec("corner", "temperature_c"),
                                                  spec("corner", "voltage_v")), \
        "kit operating conditions vs the corner"


def _deck_corner(deck, what):
    """.lib section, .temp and the VDD source of a rendered deck."""
    lib = re.findall(r"^\.lib\s+(\S+)\s+(\S+)\s*$", deck, re.M)
    assert lib == [(str(Path(os.environ["PDK_ROOT"]) / spec("corner", "model_lib")),
                    spec("corner", "model_section"))], f"{what}: .lib"
    assert re.findall(r"^\.temp\s+(\S+)", deck, re.M) and all(
        float(t) == spec("corner", "temperature_c")
        for t in re.findall(r"^\.temp\s+(\S+)", deck, re.M)), f"{what}: .temp"
    vdd = re.search(r"^VDD\s+vdd\s+0\s+(\S+)\s*$", deck, re.M).group(1)
    if vdd == "{vdd}":   # the effort deck sets it by .param
        vdd = re.search(r"^\.param\s+vdd=(\S+)", deck, re.M).group(1)
    assert float(vdd) == spec("corner", "voltage_v"), f"{what}: VDD"


def _ramp(cv, slew_ns):
    """Full 0-100 % ramp of a Liberty slew, from the spec's thresholds and derate (s)."""
    lo = spec("kit_header", "slew_lower_threshold_pct_rise") / 100
    hi = spec("kit_header", "slew_upper_threshold_pct_rise") / 100
    return slew_ns * 1e-9 * spec("kit_header", "slew_derate_from_library") / (hi - lo)


_MEAS = re.compile(r"^meas tran (\w+) trig (\S+) val=(\S+)(?: td=\S+)? (rise|fall)=1 "
                   r"targ (\S+) val=(\S+)(?: td=\S+)? (rise|fall)=1", re.I | re.M)


def _meas_vals(deck, what):
    """Every delay .meas runs from the input to the output delay threshold of its edges, every
    transition .meas between the slew thresholds of its edge (spec thresholds x VDD)."""
    vdd = spec("corner", "voltage_v")

    def v(name):
        return pytest.approx(spec("kit_header", name) / 100 * vdd, abs=1e-6)

    found = _MEAS.findall(deck)
    assert found, f"{what}: no .meas lines"
    for mid, trig, vt, et, targ, vg, eg in found:
        et, eg = et.lower(), eg.lower()
        if trig == targ:      # transition
            lo, hi = v(f"slew_lower_threshold_pct_{et}"), v(f"slew_upper_threshold_pct_{et}")
            assert et == eg and (float(vt), float(vg)) == ((lo, hi) if et == "rise"
                                                           else (hi, lo)), f"{what}: {mid}"
        else:                 # delay
            assert float(vt) == v(f"input_threshold_pct_{et}"), f"{what}: {mid} trig"
            assert float(vg) == v(f"output_threshold_pct_{eg}"), f"{what}: {mid} targ"


def test_macro_deck_corner_thresholds_slew(kit, adder8, tmp_path):
    from evade.views import deck as D
    from evade.views.arcs import vectors
    pl = D.build_plan(kit, adder8, "knowles_w8_fo1_2_4", "p1", tmp_path,
                      vecs=vectors(adder8)[:1])
    deck = pl.session.deck
    _deck_corner(deck, "macro deck")
    _meas_vals(deck, "macro deck")
    # the source's first rise lasts the full ramp of the first grid slew
    t = [float(x) for x in re.search(r"^VSRC src 0 pwl\(([^)]*)\)", deck, re.M)
         .group(1).split()[0::2]]
    assert t[2] - t[1] == pytest.approx(_ramp(kit.conventions, D.SLEWS[0]), rel=1e-5), \
        "macro deck input ramp"


def test_effort_and_cell_decks_corner(kit, tmp_path):
    from evade.cells.deck import plan_cell as cells_plan
    from evade.effort.sweep import CIN_SLEW, plan_cell as effort_plan
    ep = effort_plan(kit, "inv_1", tmp_path)
    _deck_corner(ep.session.deck, "effort deck")
    _meas_vals(ep.session.deck, "effort deck")
    ramp0 = float(re.search(r"^VSRC src 0 pulse\(\S+ \S+ \S+ (\S+)", ep.session.deck,
                            re.M).group(1))
    assert ramp0 == pytest.approx(_ramp(kit.conventions, CIN_SLEW), rel=1e-5), \
        "effort deck ramp at its C_in slew"
    cp = cells_plan(kit, "inv_1", tmp_path, [0.05], [0.001])
    _deck_corner(cp.session.deck, "cell deck")
    _meas_vals(cp.session.deck, "cell deck")


# ---- OpenSTA set-up of the decks cross-check ----------------------------------------------------
@pytest.fixture(scope="module")
def deck_plan(kit):
    from evade.decks.build import plan_adder
    from evade.sizing.model import CellModels
    from evade.sizing.run import load_fits
    models = CellModels.from_fits(load_fits(FITS), kit)
    return plan_adder(kit, models, (1, 2, 4), [("min size", (1, 1))], paths=(1,), whole=True)


def _aoai_cin_ff():
    """C_in of the AOI (spec cell and pin) from the fits file, per unit drive (fF)."""
    cell, pin = spec("sta", "aoai_cell_pin")
    arc = json.loads(FITS.read_text())["cells"][cell][pin]
    return float(np.mean(list(arc["cin_ff"].values()))) / float(cell.rsplit("_", 1)[1])


def test_method_constants_vs_spec():
    from evade.sizing.model import INPUT_SLEW, OUT_LOAD_AOAI
    assert OUT_LOAD_AOAI == spec("sta", "out_load_aoai"), "output load factor (paper)"
    assert INPUT_SLEW == spec("sta", "input_slew_ns"), "primary input slew (method)"


def test_decks_load_ramp_corner(kit, deck_plan):
    load_ff = spec("sta", "out_load_aoai") * _aoai_cin_ff()
    assert deck_plan.load_ff == pytest.approx(load_ff, rel=1e-12), "decks output load (fF)"
    assert deck_plan.sessions
    for s in deck_plan.sessions:
        _deck_corner(s.deck, f"decks {s.name}")
        _meas_vals(s.deck, f"decks {s.name}")
        caps = [float(c) for c in re.findall(r"^CL_\S+ \S+ 0 (\S+)$", s.deck, re.M)]
        assert caps and all(c == pytest.approx(load_ff * 1e-15, rel=1e-5) for c in caps), \
            f"decks {s.name}: every output load"
        t = [float(x) for x in re.search(r"^VLAUNCH \S+ 0 pwl\(([^)]*)\)", s.deck, re.M)
             .group(1).split()[0::2]]
        assert t[2] - t[1] == pytest.approx(_ramp(kit.conventions, spec("sta", "input_slew_ns")),
                                            rel=1e-5), f"decks {s.name}: input ramp"
    vdd = spec("corner", "voltage_v")
    assert any(m.kind == "slew" for m in deck_plan.meas)
    for m in deck_plan.meas:
        if m.kind == "slew":      # the slews handed to OpenSTA are measured between these
            lo = spec("kit_header", f"slew_lower_threshold_pct_{m.edge}") / 100 * vdd
            hi = spec("kit_header", f"slew_upper_threshold_pct_{m.edge}") / 100 * vdd
            assert sorted((m.vtrig, m.vtarg)) == pytest.approx([lo, hi]), m.label
        else:
            assert m.vtrig == pytest.approx(vdd * spec(
                "kit_header", f"input_threshold_pct_{'rise' if m.etrig == 'RISE' else 'fall'}")
                / 100), m.label
            assert m.vtarg == pytest.approx(vdd * spec(
                "kit_header", f"output_threshold_pct_{m.edge}") / 100), m.label


def test_decks_opensta_parameters_written(kit, deck_plan, tmp_path, monkeypatch):
    """add_sta -> time_netlist as the decks run them; OpenSTA itself replaced by a canned
    report, the parameter file it would read is checked."""
    import evade.decks.report as R
    import evade.decks.sta as S
    net = tmp_path / "mapped.v"
    net.write_text("module x; endmodule\n")
    monkeypatch.setattr(R, "map_netlist", lambda kit, ad, wd: (net, len(ad.cells())))
    monkeypatch.setattr(S, "_tool", lambda name: name)
    real_run = subprocess.run
    calls = []

    def fake_run(cmd, *a, **kw):
        if cmd[0] != "sta":
            return real_run(cmd, *a, **kw)
        calls.append(cmd)
        log = "".join(f"EDGE {e}\nStartpoint: b[0]\n   0.5000   data arrival time\n"
                      for e in ("rise", "fall"))
        return subprocess.CompletedProcess(cmd, 0, stdout=log, stderr="")

    monkeypatch.setattr(subprocess, "run", fake_run)
    # threshold-to-threshold times as SPICE would measure them (s)
    slews = {"a[3]": {"rise": 61e-12, "fall": 57e-12}, "cin": {"rise": 66e-12, "fall": 52e-12}}
    r = {"fo": (1, 2, 4), "size_in": 2.0, "slews_s": slews, "load_ff": deck_plan.load_ff,
         "groups": {0: {"s": (1, 1), "cout": {"avg": 100.0}}}}
    R.add_sta(kit, [r], tmp_path, own_lib=tmp_path / "absent.lib")
    assert len(calls) == 1 and calls[0][1:3] == ["-no_init", "-exit"]
    params = Path(calls[0][3]).read_text()
    lib = re.search(r"^set lib \{(.*)\}$", params, re.M).group(1)
    assert lib == str(Path(os.environ["PDK_ROOT"]) / spec("kit_header", "liberty")), \
        "OpenSTA Liberty (decks)"
    load = _num(r"^set load (\S+)$", params)
    val, unit = spec("kit_header", "capacitive_load_unit")
    assert load == pytest.approx(spec("sta", "out_load_aoai") * _aoai_cin_ff() * 1e-15
                                 / (val * UNITS[unit]), rel=1e-5), "OpenSTA set_load (decks)"
    written = re.search(r"^set slews \[list (.*)\]$", params, re.M).group(1)
    got = {p: (float(a), float(b)) for p, a, b in re.findall(r"\{(\S+)\} (\S+) (\S+)", written)}
    derate = spec("kit_header", "slew_derate_from_library")
    tu = si(spec("kit_header", "time_unit"))
    assert got == {p: pytest.approx((e["rise"] / derate / tu, e["fall"] / derate / tu),
                                    rel=1e-5) for p, e in slews.items()}, \
        "OpenSTA set_input_transition (decks)"
    assert "derate" not in params and "operating_conditions" not in params
    assert re.search(r"^source \{.*/tcl/decks_sta\.tcl\}$", params, re.M)
    tcl = (ROOT / "tcl" / "decks_sta.tcl").read_text()
    assert re.search(r"^\s*set_input_transition -rise \$rise \[get_ports \$port\]", tcl, re.M)
    assert re.search(r"^\s*set_input_transition -fall \$fall \[get_ports \$port\]", tcl, re.M)
    assert re.search(r"^set_load \$load \[all_outputs\]", tcl, re.M)


def test_no_timing_derate_nor_other_conditions_in_tcl():
    """OpenSTA/OpenROAD run with derate 1.0 and the Liberty's default operating conditions."""
    derate = spec("sta", "timing_derate")
    scripts = sorted((ROOT / "tcl").glob("*.tcl"))
    assert scripts
    for f in scripts:
        text = re.sub(r"#[^\n]*", "", f.read_text())
        for cmd in re.findall(r"\bset_timing_derate\b[^\n;]*", text):
            nums = [float(x) for x in re.findall(r"(?<![\w-])([0-9]*\.?[0-9]+)\b", cmd)]
            assert nums and all(x == derate for x in nums), f"{f.name}: {cmd}"
        assert not re.search(r"\bset_operating_conditions\b", text), f"{f.name}"
        assert not re.search(r"\bset_(min|max)_library\b|\bread_liberty\s+-(min|max)", text), \
            f"{f.name}: a second corner's Liberty"


# ---- the layout spine's STA and SPICE set-up ------------------------------------------------
def test_layout_nominal_point_vs_views_and_spec():
    from evade.layout.timing import LOAD_PF, SLEW_NS
    from evade.views.deck import NOMINAL_LOAD, NOMINAL_SLEW
    assert SLEW_NS == spec("sta", "layout_slew_ns"), "layout STA/SPICE input slew"
    assert LOAD_PF == spec("sta", "layout_load_pf"), "layout STA/SPICE output load"
    assert NOMINAL_SLEW == spec("sta", "views_nominal_slew_ns"), "macro nominal slew"
    assert NOMINAL_LOAD == spec("sta", "views_nominal_load_pf"), "macro nominal load"


def test_layout_opensta_parameters_written(kit, tmp_path, monkeypatch):
    import evade.layout.sta as LS
    from evade.layout.timing import sta_arrivals
    seen = []
    monkeypatch.setattr(LS, "tool", lambda name: name)
    monkeypatch.setattr(LS, "run_step", _stop(seen))
    with pytest.raises(_Stop):
        sta_arrivals(kit, tmp_path / "x.v", "top", kit.liberty, None, tmp_path, "spec")
    params = (tmp_path / "sta_spec.tcl").read_text()
    val, unit = spec("kit_header", "capacitive_load_unit")
    assert _num(r"^set slew (\S+)$", params) == pytest.approx(
        spec("sta", "layout_slew_ns") * 1e-9 / si(spec("kit_header", "time_unit"))), \
        "OpenSTA set_input_transition (layout)"
    assert _num(r"^set load (\S+)$", params) == pytest.approx(
        spec("sta", "layout_load_pf") * 1e-12 / (val * UNITS[unit])), "OpenSTA set_load (layout)"
    assert "derate" not in params
    tcl = (ROOT / "tcl" / "layout_sta.tcl").read_text()
    assert re.search(r"^\s*set_input_transition \$slew \[all_inputs\]", tcl, re.M)
    assert re.search(r"^\s*set_load \$load \[all_outputs\]", tcl, re.M)


def test_layout_spice_decks_and_spiceinit(kit, adder8, tmp_path, monkeypatch):
    import evade.spice as SP
    from evade.layout.timing import spice_arrivals
    from evade.spice import spiceinit_text
    seen = []
    monkeypatch.setattr(SP, "run_pool", _stop(seen))
    with pytest.raises(_Stop):
        spice_arrivals(kit, adder8, "top", tmp_path, launches=("b[0]",))
    (sessions, init, *_), _ = seen[0]
    assert init == spiceinit_text(kit), "spiceinit fed to the layout sessions"
    assert sessions
    for s in sessions:
        _deck_corner(s.deck, f"layout SPICE {s.name}")
        _meas_vals(s.deck, f"layout SPICE {s.name}")
        t = [float(x) for x in re.search(r"^VSRC src 0 pwl\(([^)]*)\)", s.deck, re.M)
             .group(1).split()[0::2]]
        assert t[2] - t[1] == pytest.approx(_ramp(kit.conventions, spec("sta", "layout_slew_ns")),
                                            rel=1e-5), "layout SPICE input ramp"
        cl = [float(x) for x in re.findall(r"^let cl = (\S+)$", s.deck, re.M)]
        assert cl == pytest.approx([spec("sta", "layout_load_pf") * 1e-12]), \
            "layout SPICE output load"


# ---- RC corner paired with extraction --------------------------------------------------------
def test_openrcx_rules_and_corner(kit, adder8, tmp_path, monkeypatch):
    import evade.layout.pnr as P
    seen = []
    monkeypatch.setattr(P, "tool", lambda name: name)
    monkeypatch.setattr(P, "run_step", _stop(seen))
    with pytest.raises(_Stop):
        P.place_and_route(kit, adder8, "top", tmp_path)
    cfg = (tmp_path / "pnr_config.tcl").read_text()
    rules_rel = spec("extraction", "rcx_rules")
    assert kit.layout["rcx_rules"] == rules_rel, "kit description rcx_rules"
    assert rules_rel.startswith("flow:")
    rules = Path(os.environ["FLOW_HOME"]) / rules_rel[len("flow:"):]
    assert re.search(r"^set evade_rcx_rules (\S+)$", cfg, re.M).group(1) == str(rules), \
        "OpenRCX rules file handed to OpenROAD"
    assert re.search(r"^set evade_liberty (\S+)$", cfg, re.M).group(1) == \
        str(Path(os.environ["PDK_ROOT"]) / spec("kit_header", "liberty")), "OpenROAD Liberty"
    tcl = re.sub(r"#[^\n]*", "", (ROOT / "tcl" / "layout_pnr.tcl").read_text())
    corners = re.findall(r"\bdefine_process_corner\s+-ext_model_index\s+(\d+)", tcl)
    assert [int(c) for c in corners] == [spec("extraction", "rcx_corner_index")], \
        "OpenRCX process corner index"
    assert re.findall(r"\bextract_parasitics\b[^\n]*", tcl) == \
        ["extract_parasitics -ext_model_file $evade_rcx_rules"], "OpenRCX rules used"
    models = [int(x) for x in re.findall(r"^DensityModel (\d+)\s*$", rules.read_text(), re.M)]
    assert models == spec("extraction", "rcx_rules_models"), "models in the OpenRCX rules"
    assert spec("extraction", "rcx_corner_index") in models


def test_magic_extraction_tech_and_style(kit, tmp_path, monkeypatch):
    import evade.layout.magic as M
    seen = []
    monkeypatch.setattr(M, "tool", lambda name: name)
    monkeypatch.setattr(M, "run_step", _stop(seen))
    def_path = tmp_path / "top.def"
    def_path.write_text("")
    with pytest.raises(_Stop):
        M.extract(kit, "top", def_path, tmp_path)
    (_, cmd, *_), _ = seen[0]
    pdk = Path(os.environ["PDK_ROOT"])
    rc = Path(cmd[cmd.index("-rcfile") + 1])
    assert kit.layout["magicrc"] == spec("extraction", "magicrc"), "kit description magicrc"
    assert rc == pdk / spec("extraction", "magicrc"), "Magic rcfile of the extraction"
    rc_text = rc.read_text()
    loads = re.findall(r"^\s*tech load \$PDK_ROOT/(\S+)\s*$", rc_text, re.M)
    assert loads == [spec("extraction", "magic_tech_file")], "Magic tech file"
    assert re.search(rf'\[tech name\] != "{spec("extraction", "magic_tech")}"', rc_text), \
        "magicrc's tech name guard"
    tech = (pdk / loads[0]).read_text(errors="replace")
    assert re.search(r"^tech\s*\n\s*format \d+\s*\n\s*(\S+)", tech, re.M).group(1) == \
        spec("extraction", "magic_tech"), "tech name in the tech file"
    script = re.sub(r"#[^\n]*", "", (ROOT / "tcl" / "layout_magic.tcl").read_text())
    assert not re.search(r"\bextract\s+style\b", script), "extraction style left at the default"
    ext = re.search(r"^extract\s*\n(.*?)^end", tech, re.M | re.S).group(1)
    m = re.search(r"^\s*style\s+(\S+)\s+variants\s+(\([^)]*\))", ext, re.M)
    assert f"{m.group(1)}{m.group(2)}" == spec("extraction", "magic_extract_style"), \
        "Magic's default extraction style"


# ---- the Liberty and SDF the project writes ---------------------------------------------------
def _check_written_header(head, kit_head, what, same_op_name):
    for name in THRESHOLDS + ("slew_derate_from_library", "nom_voltage", "nom_temperature",
                              "nom_process"):
        assert float(attr(head, name)) == spec("kit_header", name), f"{what}: {name}"
        assert float(attr(head, name)) == float(attr(kit_head, name)), f"{what}: {name} vs kit"
    for name in ("time_unit", "voltage_unit"):
        assert attr(head, name) == spec("kit_header", name), f"{what}: {name}"
    val, unit = cap_unit(head)
    assert [val, unit] == spec("kit_header", "capacitive_load_unit"), f"{what}: cap unit"
    name, oc = op_conditions(head)
    assert attr(head, "default_operating_conditions") == name, f"{what}: default conditions"
    assert oc == spec("kit_header", "operating_conditions"), f"{what}: operating_conditions"
    if same_op_name:
        assert name == spec("kit_header", "default_operating_conditions"), f"{what}: name"
    else:   # a label of its own; it must still say the spec corner
        m = re.fullmatch(r"(\w+?)_(\d+)C_(\d+)v(\d+)V", name)
        assert m and (m.group(1), float(m.group(2)), float(f"{m.group(3)}.{m.group(4)}")) == (
            spec("corner", "process"), spec("corner", "temperature_c"),
            spec("corner", "voltage_v")), f"{what}: operating conditions label {name}"


def test_macro_liberty_and_sdf_written(kit, kit_head):
    from evade.views.writers import liberty_text, sdf_text
    data = json.loads((SAMPLES / "knowles_w8_fo1_2_4_p1.json").read_text())
    fresh = header(liberty_text(kit, "knowles_w8_fo1_2_4_p1", [data], True, "characterise"))
    _check_written_header(fresh, kit_head, "macro Liberty as written now", True)
    for name in ("current_unit", "pulling_resistance_unit", "leakage_power_unit"):
        assert attr(fresh, name) == spec("kit_header", name), f"macro Liberty {name}"
    committed = header((SAMPLES / "knowles_w8_fo1_2_4_p1.lib").read_text())
    _check_written_header(committed, kit_head, "samples/knowles_w8_fo1_2_4_p1.lib", True)
    sdf = sdf_text(kit, data)
    v = spec("corner", "voltage_v")
    t = spec("corner", "temperature_c")
    assert [float(x) for x in re.search(r"\(VOLTAGE (\S+):(\S+):(\S+)\)", sdf).groups()] == \
        [v] * 3, "SDF VOLTAGE"
    assert [float(x) for x in re.search(r"\(TEMPERATURE (\S+):(\S+):(\S+)\)", sdf).groups()] == \
        [t] * 3, "SDF TEMPERATURE"
    assert re.search(r"\(TIMESCALE (\S+)\)", sdf).group(1) == spec("kit_header", "time_unit")


def test_cell_liberty_written(kit, kit_head):
    from evade.cells.liberty import render_library
    cell = SimpleNamespace(cell="sky130_fd_sc_hd__inv_1", area=3.75, output="Y", function="!A",
                           inputs=[], caps={}, groups=[], slews=np.geomspace(0.01, 1.5, 10),
                           loads=np.geomspace(0.0005, 0.1, 10))
    fresh = header(render_library(kit, [cell]))
    _check_written_header(fresh, kit_head, "cell Liberty as written now", False)
    assert float(attr(fresh, "default_max_transition")) == \
        spec("kit_header", "default_max_transition"), "cell Liberty default_max_transition"
    committed = header((SAMPLES / "sky130_fd_sc_hd_tt_evade_sample.lib").read_text())
    _check_written_header(committed, kit_head, "samples/sky130_fd_sc_hd_tt_evade_sample.lib",
                          False)


# ---- ngspice set-up ---------------------------------------------------------------------------
def test_spiceinit_every_session(kit):
    from evade.spice.runner import ITERATION_LIMITS, spiceinit_text
    lines = spiceinit_text(kit).splitlines()
    assert lines[:len(spec("ngspice", "kit_spinit"))] == spec("ngspice", "kit_spinit"), \
        "kit spinit settings"
    threads = [int(m.group(1)) for ln in lines if (m := re.fullmatch(r"set num_threads=(\d+)", ln))]
    assert threads == [spec("ngspice", "num_threads")], "ngspice num_threads"
    opts = [ln for ln in lines if ln.startswith("option ")]
    assert len(opts) == 1
    got = {k: int(v) for k, v in re.findall(r"(\w+)=(\d+)", opts[0])}
    want = {k: spec("ngspice", k) for k in ("itl1", "itl2", "itl4")}
    assert got == want, "ngspice iteration limits in .spiceinit"
    assert ITERATION_LIMITS == want, "runner ITERATION_LIMITS"
    assert len(lines) == len(spec("ngspice", "kit_spinit")) + 2, "nothing else in .spiceinit"


def test_yosys_inputs(kit, adder8, tmp_path, monkeypatch):
    """What Yosys is fed (evade/decks/sta.py map_netlist): the kit's tt Liberty, the spec's tie
    cell, and a script of only the spec's commands (no synthesis, abc or optimisation)."""
    import evade.decks.sta as S
    seen = {}

    def fake_run(cmd, *a, env=None, **kw):
        seen.update(cmd=cmd, env=env)
        Path(env["EVADE_OUT"]).write_text("module x; endmodule\n")
        return subprocess.CompletedProcess(cmd, 0, stdout="", stderr="")

    monkeypatch.setattr(S, "_tool", lambda name: name)
    monkeypatch.setattr(subprocess, "run", fake_run)
    monkeypatch.setattr(S, "count_instances", lambda text, prefix: len(adder8.cells()))
    S.map_netlist(kit, adder8, tmp_path)
    env = seen["env"]
    assert env["EVADE_LIB"] == str(Path(os.environ["PDK_ROOT"]) / spec("kit_header", "liberty"))
    assert env["EVADE_TIE"] == spec("yosys", "tie_cell")
    script = Path(seen["cmd"][seen["cmd"].index("-c") + 1]).read_text()
    cmds = [ln.split()[0] for ln in script.splitlines()
            if ln.strip() and not ln.lstrip().startswith("#") and ln.split()[0] != "yosys"]
    assert cmds == spec("yosys", "script_commands")
