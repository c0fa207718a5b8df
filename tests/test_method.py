"""The method's own parameters (evade/sizing/method.toml) against the paper they name, parsed
by code; the main job reads them from the config, so it runs with no references beside it."""
import tomllib
from pathlib import Path

import pytest

from evade.spec.references import paper_value
from evade.sizing import model

METHOD = Path(model.__file__).with_name("method.toml")


def test_every_parameter_names_its_source():
    params = tomllib.loads(METHOD.read_text())
    assert {"size_in", "out_load_aoai", "input_slew"} <= set(params)
    for name, p in params.items():
        assert p["source"].strip() and "value" in p, name


def test_paper_parameters_equal_the_paper():
    params = tomllib.loads(METHOD.read_text())
    from_paper = {n: p for n, p in params.items() if "paper" in p}
    assert set(from_paper) == {"size_in", "out_load_aoai"}
    for name, p in from_paper.items():
        assert p["value"] == paper_value(p["paper"]), name
    # the model uses exactly these values
    assert model.SIZE_IN == params["size_in"]["value"]
    assert model.OUT_LOAD_AOAI == params["out_load_aoai"]["value"]
    assert model.INPUT_SLEW == params["input_slew"]["value"]


def test_paper_value_rejects_an_unknown_reference():
    from evade import EvadeError
    with pytest.raises(EvadeError, match="unknown paper reference"):
        paper_value("nopaper:size_in")
