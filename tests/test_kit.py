"""Kit description and Liberty header conventions."""
import subprocess
import sys

import pytest

from evade import EvadeError
from evade.kit import Kit, read_conventions
from conftest import modified_header


def test_header_conventions_from_kit(kit):
    c = kit.conventions
    # the header's own text, read independently with a regex
    import re
    from evade.kit.kit import _header_text
    text = _header_text(kit.liberty)
    def attr(n):
        return float(re.search(rf"\b{n}\s*:\s*([0-9.]+)", text).group(1))
    assert c.input_threshold_rise == pytest.approx(attr("input_threshold_pct_rise") / 100)
    assert c.slew_upper_fall == pytest.approx(attr("slew_upper_threshold_pct_fall") / 100)
    assert c.slew_derate == pytest.approx(attr("slew_derate_from_library"))
    assert c.nom_voltage == pytest.approx(attr("nom_voltage"))
    assert c.time_unit == pytest.approx(1e-9) and c.cap_unit == pytest.approx(1e-12)


def test_modified_header_is_read(kit, tmp_path):
    hdr = modified_header(kit, "header_thresholds_30_70.toml", tmp_path / "h.lib")
    c = read_conventions(hdr)
    assert (c.input_threshold_rise, c.input_threshold_fall) == (0.3, 0.7)
    assert (c.slew_lower_rise, c.slew_upper_rise) == (0.3, 0.7)


def test_cell_facts(kit):
    info = kit.cell("a21oi_1")
    assert info.inputs == ["A1", "A2", "B1"] and info.output.name == "Y"
    assert kit.transistor_count("a21oi_1") == 6


def test_unknown_cell(kit):
    with pytest.raises(EvadeError, match="not in kit"):
        kit.cell("nand7_9")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(EvadeError, match="PDK_ROOT is not set"):
        Kit()


def test_missing_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(EvadeError, match="sky130A not found"):
        Kit()


def test_missing_kit_file(monkeypatch, tmp_path):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(EvadeError, match="kit file 'liberty' missing"):
        Kit().conventions


def test_malformed_header(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text('library (x) {\n  time_unit : "1ns" ;\n  operating_conditions ( {\n')
    with pytest.raises(EvadeError, match="malformed Liberty header"):
        read_conventions(bad)


def test_wrong_kit_name(monkeypatch):
    """A kit description that does not exist, by the made-up name `nokit`."""
    with pytest.raises(EvadeError, match="unknown kit description 'nokit'"):
        Kit("nokit")
    r = subprocess.run([sys.executable, "-m", "evade.cli", "fit", "inv_1", "--kit", "nokit",
                        "--no-paper"], capture_output=True, text=True)
    lines = [ln for ln in r.stderr.splitlines() if ln.strip()]
    assert r.returncode != 0 and len(lines) == 1 and "unknown kit description 'nokit'" in lines[0]
