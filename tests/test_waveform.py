"""The normalised driver waveform (evade/cells/waveform.py) and the driver-waveform library the
composed macros time their cell-driven instances with (issue 27):

- the waveform's shape meets the kit's slew thresholds exactly one slew apart, also under
  thresholds other than the ones it was measured at; garbled waveform files fail;
- the cell decks drive that shape (read back from the deck's own PWL text), and the ramp
  decks are unchanged;
- the library's `normalized_driver_waveform` groups say what the decks drove, and OpenSTA
  reads them;
- an independent deck (its own netlist and .meas): a cell driving a cell, the loading cell's
  in-circuit delay and transition against both libraries' tables at the in-circuit slew;
- the merged library a composition reads, and which instances it times by which library.
"""
import json
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from evade import EvadeError

ROOT = Path(__file__).resolve().parent.parent
FITS = Path(__file__).parent / "cases" / "effort_fits_sky130A_hd_tt.json"
PFX = "sky130_fd_sc_hd__"


@pytest.fixture(scope="module")
def wave(kit):
    from evade.cells.waveform import kit_waveform
    return kit_waveform(kit)


def _crossing(pts, level):
    """First time a monotonic PWL [(t, v)] reaches LEVEL (linear between points)."""
    t, v = np.array(pts).T
    if v[-1] < v[0]:
        t, v = t, -v
        level = -level
    return float(np.interp(level, v, t))


@pytest.mark.parametrize("lo, hi", [(0.2, 0.8), (0.3, 0.7), (0.1, 0.9)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_shape_meets_the_thresholds_one_slew_apart(wave, edge, lo, hi):
    """Stretched to a threshold-to-threshold time of 100 ps, the edge crosses the lower and
    upper slew thresholds (fractions of vdd, as the kit's header gives them) 100 ps apart,
    whatever thresholds it was measured at; it starts at the given time and rails at 0 and
    vdd."""
    vdd, thr, start = 1.8, 100e-12, 1e-9
    pts = wave.pwl(edge, start, thr, vdd, lo, hi)
    a, b = _crossing(pts, lo * vdd), _crossing(pts, hi * vdd)
    assert abs(abs(b - a) - thr) < 1e-6 * thr, (a, b)
    assert pts[0][0] == start
    assert (pts[0][1], pts[-1][1]) == ((0.0, vdd) if edge == "rise" else (vdd, 0.0))
    times = [t for t, _ in pts]
    assert all(y > x for x, y in zip(times, times[1:]))
    # the 50 % crossing sits `lead` threshold times after the start
    lead, length = wave.span(edge, lo, hi)
    assert abs(_crossing(pts, 0.5 * vdd) - (start + lead * thr)) < 1e-6 * thr
    assert abs(pts[-1][0] - (start + length * thr)) < 1e-6 * thr


def test_measured_shape_is_not_a_ramp(wave):
    """The kit's waveform as measured (the driver waveform study): a rising edge reaches 90 %
    later than a linear ramp of the same 20-80 time would (0.67 slew after 50 %), and its
    tail to 99 % is longer still."""
    lv, t = wave.shape("rise", 0.2, 0.8)
    assert np.interp(0.9, lv, t) > 0.8 and np.interp(0.99, lv, t) > 2.0


@pytest.mark.parametrize("change, message", [
    (None, "not found"),
    ({"levels": "drop"}, "unreadable"),
    ({"rise": [0.0, 1.0]}, "differ in length"),
    ({"levels": "reverse"}, "levels must rise"),
    ({"levels": "rail"}, "levels must rise"),
    ({"fall": "flat"}, "fall times must increase"),
    ("text", "unreadable")])
def test_garbled_waveform_file_fails(tmp_path, change, message):
    from evade.cells.waveform import load
    good = json.loads((ROOT / "libraries" / "sky130A_hd_tt" / "driver_waveform.json")
                      .read_text())
    path = tmp_path / "w.json"
    if change == "text":
        path.write_text("{not json")
    elif change is not None:
        d = dict(good)
        for k, v in change.items():
            if v == "drop":
                del d[k]
            elif v == "reverse":
                d[k] = d[k][::-1]
            elif v == "rail":
                d[k] = [0.0] + d[k][1:]
            elif v == "flat":
                d[k] = [d[k][0]] * len(d[k])
            else:
                d[k] = v
        path.write_text(json.dumps(d))
    with pytest.raises(EvadeError, match=message):
        load(path)
    path.write_text(json.dumps(good))
    assert load(path).name == good["name"]


def test_decks_drive_the_waveform_and_ramps_stay(kit, wave, tmp_path):
    """A driver-waveform deck's source, read back from its own PWL text at every slew of the
    table: the rising and the falling edge each cross the kit's slew thresholds one slew
    (times the derate) apart; the falling edge starts only after the rising edge has ended.
    A ramp deck still drives the pulse ramp (the committed ramp library's deck hash is checked
    in tests/test_compose_sample.py)."""
    from evade.cells.char import plan_tables
    conv = kit.conventions
    vdd = conv.nom_voltage * conv.voltage_unit
    shaped = plan_tables(kit, ["nand2_1"], tmp_path, held=True, waveform=wave)[0]
    ramp = plan_tables(kit, ["nand2_1"], tmp_path, held=True)[0]
    assert "pulse(" in ramp.session.deck and "pwl(" not in ramp.session.deck
    assert "driver_waveform" not in ramp.session.deck
    pwls = re.findall(r"alter @vsrc\[pwl\] = \[ ([^\]]+) \]", shaped.session.deck)
    assert len(pwls) == len(shaped.slews) and "pulse(" not in shaped.session.deck
    for s, text in zip(shaped.slews, pwls):
        v = np.array(text.split(), float).reshape(-1, 2)
        top = int(np.argmax(v[:, 1] >= vdd))            # the rising edge's last point
        rise, fall = v[:top + 1], v[top + 1:]
        want = s * conv.time_unit * conv.slew_derate
        for edge, pts in (("rise", rise), ("fall", fall)):
            lo, hi = conv.slew_thresholds(edge)
            got = abs(_crossing(pts, hi * vdd) - _crossing(pts, lo * vdd))
            assert abs(got - want) < 1e-4 * want + 1e-15, (s, edge, got, want)
        assert fall[0][0] > rise[-1][0] and fall[0][1] == pytest.approx(vdd)


def _liberty_groups(text: str) -> dict:
    out = {}
    for m in re.finditer(r'normalized_driver_waveform \("[^"]+"\) \{(.*?)\n    \}', text,
                         re.S):
        body = m.group(1)
        name = re.search(r'driver_waveform_name : "([^"]+)"', body).group(1)
        i1 = np.array(re.search(r'index_1 \("([^"]+)"\)', body).group(1).split(","), float)
        i2 = np.array(re.search(r'index_2 \("([^"]+)"\)', body).group(1).split(","), float)
        rows = re.findall(r'"([^"]+)"', body[body.index("values"):])
        out[name] = (i1, i2, np.array([r.split(",") for r in rows], float))
    return out


def test_library_declares_its_waveform_and_opensta_reads_it(kit, tmp_path):
    """The committed driver-waveform library: one `normalized_driver_waveform` per edge,
    each row (a table slew) crossing the kit's slew thresholds one slew x derate apart, and
    every cell naming both; OpenSTA reads it printing nothing."""
    lib = ROOT / "libraries" / kit.name / "driver" / "sky130_fd_sc_hd_tt_evade_states.lib"
    text = lib.read_text()
    conv = kit.conventions
    groups = _liberty_groups(text)
    assert sorted(groups) == ["evade_driver_fall", "evade_driver_rise"]
    for edge in ("rise", "fall"):
        i1, i2, vals = groups[f"evade_driver_{edge}"]
        lo, hi = conv.slew_thresholds(edge)
        if edge == "fall":       # a falling edge's levels are the swing it has made
            lo, hi = 1 - hi, 1 - lo
        assert vals.shape == (len(i1), len(i2)) and i2[0] == 0 and i2[-1] == 1
        for s, row in zip(i1, vals):
            got = np.interp(hi, i2, row) - np.interp(lo, i2, row)
            assert abs(got - s * conv.slew_derate) < 1e-4 * s, (edge, s, got)
    cells = re.findall(r'^    cell \("([^"]+)"\) \{\n(.*?)^    \}', text, re.M | re.S)
    assert cells and all('driver_waveform_rise : "evade_driver_rise"' in b and
                         'driver_waveform_fall : "evade_driver_fall"' in b for _, b in cells)
    assert "normalised driver waveform" in text[:text.index("library (")]
    (tmp_path / "r.tcl").write_text(f"read_liberty {lib}\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "r.tcl")],
                       capture_output=True, text=True)
    assert p.returncode == 0 and (p.stdout + p.stderr).strip() == "", p.stdout + p.stderr


# ---- an independent deck: a cell driven by a cell -------------------------------------------
# a21oi_1 A1 (A2 = 1, B1 = 0) driven by a linear ramp, its output loaded by inv_1 A only; the
# inv_1 output by LOADS. The driver waveform study's worst ramp case was this pair at 10 fF.
INDEP_RAMP = 0.15       # ns, the ramp into the a21oi (its output edge then about 80-90 ps)
INDEP_LOADS = (0.01, 0.05)   # pF on the inv_1 output


def _read_table(text: str, cell: str, pin: str, table: str):
    """index_1, index_2 and values of CELL's PIN table, from a library of ours (own reader)."""
    body = text[text.index(f'cell ("{cell}")'):]
    body = body[:body.index("\n    cell (")] if "\n    cell (" in body else body
    g = body[body.index(f'related_pin : "{pin}"'):]
    g = g[g.index(f"{table} ("):]
    i1 = np.array(re.search(r'index_1 \("([^"]+)"\)', g).group(1).split(","), float)
    i2 = np.array(re.search(r'index_2 \("([^"]+)"\)', g).group(1).split(","), float)
    vals = g[g.index("values ("):g.index(");", g.index("values ("))]
    rows = re.findall(r'"([^"]+)"', vals)
    return i1, i2, np.array([r.split(",") for r in rows], float)


@pytest.fixture(scope="module")
def in_circuit(kit, tmp_path_factory):
    """Own deck and .meas: per inv_1 load and a21oi input edge, the a21oi output's 20-80 time
    (the inv_1's input slew x derate), the inv_1's 50 % delay and its output's 20-80 time."""
    from test_indep_figures import _cell_ports, _lib_header, _ngspice, _spice_ports
    hdr = _lib_header(kit.path("liberty"))
    kf = {"ports": _spice_ports(kit.path("cell_spice"))}
    vdd, tu = hdr["vdd"], hdr["tu"]
    ramp = INDEP_RAMP * tu * hdr["derate"] / (hdr["hi"] - hdr["lo"])
    t1, t2, stop = 0.3e-9, 3.0e-9, 5.7e-9
    lines = [f"* a21oi_1 driving inv_1 (tests/test_waveform.py)",
             f".lib {kit.path('model_lib')} {kit.desc['model_section']}",
             f".include {kit.path('cell_spice')}", f".temp {hdr['temp']:g}",
             f"VDD vdd 0 {vdd:g}",
             f"VIN in 0 pwl(0 0 {t1:.6g} 0 {t1 + ramp:.6g} {vdd:g} {t2:.6g} {vdd:g} "
             f"{t2 + ramp:.6g} 0)"]
    meas = []
    for k, c in enumerate(INDEP_LOADS):
        lines += [f"XD{k} " + _cell_ports(kf, "a21oi_1", {"A1": "in", "A2": "vdd", "B1": "0",
                                                          "Y": f"n{k}"}) + f" {PFX}a21oi_1",
                  f"XL{k} " + _cell_ports(kf, "inv_1", {"A": f"n{k}", "Y": f"o{k}"})
                  + f" {PFX}inv_1", f"C{k} o{k} 0 {c * 1e-12:.6g}"]
        lo, hi, mid = hdr["lo"] * vdd, hdr["hi"] * vdd, hdr["vin"] * vdd
        # input rising: a21oi output falls, inv_1 output rises; and the other way
        for e, n_e, o_e, tf in (("r", "FALL", "RISE", t1), ("f", "RISE", "FALL", t2)):
            n_lo, n_hi = (hi, lo) if n_e == "FALL" else (lo, hi)
            o_lo, o_hi = (lo, hi) if o_e == "RISE" else (hi, lo)
            meas += [
                f".meas tran sn{e}{k} TRIG v(n{k}) VAL={n_lo:g} {n_e}=1 TD={tf:.4g} "
                f"TARG v(n{k}) VAL={n_hi:g} {n_e}=1 TD={tf:.4g}",
                f".meas tran d{e}{k} TRIG v(n{k}) VAL={mid:g} {n_e}=1 TD={tf:.4g} "
                f"TARG v(o{k}) VAL={mid:g} {o_e}=1 TD={tf:.4g}",
                f".meas tran to{e}{k} TRIG v(o{k}) VAL={o_lo:g} {o_e}=1 TD={tf:.4g} "
                f"TARG v(o{k}) VAL={o_hi:g} {o_e}=1 TD={tf:.4g}"]
    deck = "\n".join(lines + [f".tran 0.5p {stop:.6g}"] + meas + [".end", ""])
    names = [m.split()[2].lower() for m in meas]
    vals = _ngspice(kit, deck, tmp_path_factory.mktemp("indep_driver"), names)
    out = {}
    for k, c in enumerate(INDEP_LOADS):
        for e, o_e in (("r", "rise"), ("f", "fall")):
            out[(c, o_e)] = dict(slew=vals[f"sn{e}{k}"] / hdr["derate"] / tu,
                                 delay=vals[f"d{e}{k}"] / tu,
                                 transition=vals[f"to{e}{k}"] / hdr["derate"] / tu)
    return out



def test_driven_tables_against_a_cell_driven_cell(kit, in_circuit, evidence):
    """inv_1 driven by a21oi_1 in its own deck, against the inv_1 tables at the in-circuit
    slew and load (bilinear lookup): the driver-waveform library within the composed
    referee's bound (5 %) in delay and transition on both output edges. The ramp library's error on
    the same points is recorded beside it (the study measured -15 to -16 % in transition
    here)."""
    from evade.nldm import bilinear
    from evade.spec.gates import COMPOSED_REFEREE
    libs = {"driven": ROOT / "libraries" / kit.name / "driver" /
            "sky130_fd_sc_hd_tt_evade_states.lib",
            "ramp": ROOT / "libraries" / kit.name / "sky130_fd_sc_hd_tt_evade_states.lib"}
    errs = {"driven": [], "ramp": []}
    for tag, path in libs.items():
        text = path.read_text()
        for (c, oe), m in in_circuit.items():
            for what, table in (("delay", f"cell_{oe}"), ("transition", f"{oe}_transition")):
                i1, i2, v = _read_table(text, f"{PFX}inv_1", "A", table)
                model = bilinear(i1, i2, v, m["slew"], c)
                errs[tag].append(((model - m[what]) / m[what], f"{table} at {c:g} pF, "
                                  f"slew {m['slew']:.4f}"))
    worst = {t: max(e, key=lambda x: abs(x[0])) for t, e in errs.items()}
    evidence.record("compose.driver_indep_worst_pct", 100 * worst["driven"][0])
    evidence.record("compose.driver_indep_ramp_worst_pct", 100 * worst["ramp"][0])
    # every point read off a table, not clamped to its edge: the slews are inside its index
    assert all(0.01 < m["slew"] < 1.5 for m in in_circuit.values())
    assert all(COMPOSED_REFEREE.passes(e) for e, _ in errs["driven"]), errs["driven"]


# ---- which instances, which library ------------------------------------------------------------
@pytest.fixture(scope="module")
def sample_adder(kit):
    from evade.sizing.run import load_fits
    from evade.views import run as R
    fam = R.family(kit, load_fits(FITS), 8, [(1, 2, 4)])
    return R.items_of(fam, ["p1"])[0].adder


def test_driven_instances_are_those_without_a_port(sample_adder):
    """Every instance whose inputs are all cell outputs, and no other: counted from the
    netlist's own connections (the sample has 16 nand2/nor2 and 8 xor2 on a/b, one inv on
    cin)."""
    from evade.views.compose import driven_instances
    ports = {f"a[{i}]" for i in range(8)} | {f"b[{i}]" for i in range(8)} | {"cin"}
    inner = driven_instances(sample_adder)
    on_ports = [i for i, d in sample_adder.cells()
                if any(n in ports for p, n in d["pins"].items() if p != d["out_pin"])]
    assert len(on_ports) == 25 and not set(on_ports) & inner
    assert len(inner) + len(on_ports) == len(sample_adder.cells())


def test_an_instance_on_a_port_and_a_cell_fails(sample_adder):
    """A planted netlist (a copy of the adder's cell list) with one xor2 input moved to a
    port: the instance is named, no library is chosen for it."""
    from types import SimpleNamespace
    from evade.views.compose import driven_instances
    cells = [(i, dict(d, pins=dict(d["pins"]))) for i, d in sample_adder.cells()]
    inst, d = next((i, d) for i, d in cells if d["cell"].endswith("xor2_1"))
    first = next(p for p in d["pins"] if p != d["out_pin"])
    d["pins"][first] = "a[3]"
    mixed = SimpleNamespace(width=8, name="planted", cells=lambda: cells)
    with pytest.raises(EvadeError, match=re.escape(inst)):
        driven_instances(mixed)


@pytest.fixture(scope="module")
def lib_texts(kit):
    base = ROOT / "libraries" / kit.name
    return ((base / "sky130_fd_sc_hd_tt_evade_states.lib").read_text(),
            (base / "driver" / "sky130_fd_sc_hd_tt_evade_states.lib").read_text())


def test_merged_library_holds_both_and_opensta_reads_it(lib_texts, tmp_path):
    from evade.views.compose import DRIVEN_SUFFIX, cell_blocks, merged_library
    ramp, driven = lib_texts
    cells = [f"{PFX}inv_1", f"{PFX}o21ai_1"]
    merged = merged_library(ramp, driven, cells)
    have = cell_blocks(merged)
    assert set(cell_blocks(ramp)) | {c + DRIVEN_SUFFIX for c in cells} == set(have)
    # the appended cells are the driven library's tables, the originals the ramp library's
    a, b = have[f"{PFX}inv_1{DRIVEN_SUFFIX}"]
    x, y = cell_blocks(driven)[f"{PFX}inv_1"]
    assert merged[a:b].split("\n", 1)[1] == driven[x:y].split("\n", 1)[1]
    a, b = have[f"{PFX}inv_1"]
    x, y = cell_blocks(ramp)[f"{PFX}inv_1"]
    assert merged[a:b] == ramp[x:y]
    (tmp_path / "m.lib").write_text(merged)
    (tmp_path / "r.tcl").write_text(f"read_liberty {tmp_path / 'm.lib'}\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "r.tcl")],
                       capture_output=True, text=True)
    assert p.returncode == 0 and (p.stdout + p.stderr).strip() == "", p.stdout + p.stderr


@pytest.mark.parametrize("garble, message", [
    ("ramp-as-driven", "no normalized_driver_waveform"),
    ("other-header", "header differs"),
    ("missing-cell", "no cell")])
def test_merged_library_refuses_what_it_cannot_merge(lib_texts, garble, message):
    from evade.views.compose import merged_library
    ramp, driven = lib_texts
    cells = [f"{PFX}inv_1"]
    if garble == "ramp-as-driven":
        driven = ramp
    elif garble == "other-header":
        driven = driven.replace("slew_derate_from_library : 1;",
                                "slew_derate_from_library : 0.5;", 1)
        assert "0.5;" in driven
    else:
        cells = [f"{PFX}nand2_2"]
    with pytest.raises(EvadeError, match=message):
        merged_library(ramp, driven, cells)
