"""Kit description: paths under $PDK_ROOT, Liberty header conventions, cell facts."""
from __future__ import annotations

import os
import re
import tomllib
from dataclasses import dataclass, field
from functools import cached_property, lru_cache
from pathlib import Path

from evade import EvadeError

KITS_DIR = Path(__file__).resolve().parent / "kits"
DEFAULT_KIT = "sky130A_hd_tt"

_UNIT_SCALE = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0,
               "ff": 1e-15, "pf": 1e-12, "nf": 1e-9, "uf": 1e-6,
               "mv": 1e-3, "v": 1.0}


def _unit(text: str) -> float:
    """'1ns' -> 1e-9, '1V' -> 1.0."""
    m = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([a-zA-Z]+)\s*", text)
    if not m or m.group(2).lower() not in _UNIT_SCALE:
        raise EvadeError(f"malformed Liberty unit '{text}'")
    return float(m.group(1) or 1.0) * _UNIT_SCALE[m.group(2).lower()]


@dataclass(frozen=True)
class Conventions:
    """Thresholds, derate and units from the kit's Liberty header (fractions, SI units)."""
    input_threshold_rise: float
    input_threshold_fall: float
    output_threshold_rise: float
    output_threshold_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float
    time_unit: float
    cap_unit: float
    voltage_unit: float
    nom_voltage: float
    nom_temperature: float
    header_text: str = field(repr=False, default="")

    def ramp_time(self, slew: float, edge: str = "rise") -> float:
        """Full 0-100% linear ramp whose threshold-to-threshold time matches a Liberty slew.

        Liberty slew x derate = time between the slew thresholds.
        """
        lo, hi = self.slew_thresholds(edge)
        return slew * self.slew_derate / (hi - lo)

    def slew_thresholds(self, edge: str) -> tuple[float, float]:
        if edge == "rise":
            return self.slew_lower_rise, self.slew_upper_rise
        return self.slew_lower_fall, self.slew_upper_fall

    def delay_threshold(self, edge: str, side: str) -> float:
        """side: 'input' or 'output'."""
        return getattr(self, f"{side}_threshold_{edge}")


def _header_text(liberty: Path) -> str:
    """Library text up to the first cell group: the header, still open."""
    try:
        with open(liberty, errors="replace") as f:
            chunks = []
            for line in f:
                if re.match(r"\s*cell\s*\(", line):
                    break
                chunks.append(line)
    except OSError as e:
        raise EvadeError(f"cannot read Liberty {liberty}: {e.strerror}") from None
    return "".join(chunks)


def read_conventions(liberty: Path) -> Conventions:
    from liberty.parser import parse_liberty
    text = _header_text(liberty)
    try:
        lib = parse_liberty(text.rstrip().rstrip("}") + "\n}\n")
    except Exception as e:  # the parser raises bare exceptions with long traces
        raise EvadeError(f"malformed Liberty header in {liberty}: {str(e).splitlines()[0][:120]}") from None

    def num(name):
        v = lib.get(name)
        if v is None:
            raise EvadeError(f"Liberty header of {liberty} lacks '{name}'")
        return float(v)

    def pct(name):
        return num(name) / 100.0

    cap_unit = None
    for attr in lib.attributes:
        if attr.name == "capacitive_load_unit":
            val, unit = attr.value
            cap_unit = float(val) * _UNIT_SCALE[str(unit).strip('"').lower()]
    if cap_unit is None:
        raise EvadeError(f"Liberty header of {liberty} lacks 'capacitive_load_unit'")
    return Conventions(
        input_threshold_rise=pct("input_threshold_pct_rise"),
        input_threshold_fall=pct("input_threshold_pct_fall"),
        output_threshold_rise=pct("output_threshold_pct_rise"),
        output_threshold_fall=pct("output_threshold_pct_fall"),
        slew_lower_rise=pct("slew_lower_threshold_pct_rise"),
        slew_upper_rise=pct("slew_upper_threshold_pct_rise"),
        slew_lower_fall=pct("slew_lower_threshold_pct_fall"),
        slew_upper_fall=pct("slew_upper_threshold_pct_fall"),
        slew_derate=num("slew_derate_from_library"),
        time_unit=_unit(str(lib["time_unit"]).strip('"')),
        cap_unit=cap_unit,
        voltage_unit=_unit(str(lib["voltage_unit"]).strip('"')),
        nom_voltage=num("nom_voltage"),
        nom_temperature=num("nom_temperature"),
        header_text=text,
    )


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    function: str | None = None


@dataclass(frozen=True)
class CellInfo:
    name: str
    pins: tuple[Pin, ...]
    area: float
    subckt_ports: tuple[str, ...]

    @property
    def inputs(self):
        return [p.name for p in self.pins if p.direction == "input"]

    @property
    def output(self) -> Pin:
        outs = [p for p in self.pins if p.direction == "output"]
        return outs[0]


def adder_cells(name: str = DEFAULT_KIT) -> dict[str, dict]:
    """The kit file's [adder.cells]: logic function -> {'name': the cell after the prefix,
    'stem': the full cell name without the drive, 'drives': tuple, 'out': output pin, 'fit': drive of the fitted representative}.
    Read from the kit file alone (no $PDK_ROOT), so the generator runs anywhere."""
    return _adder_cells(name)


@lru_cache(maxsize=None)
def _adder_cells(name):
    desc = KITS_DIR / f"{name}.toml"
    if not desc.exists():
        raise EvadeError(f"unknown kit description '{name}' (have: "
                         f"{', '.join(p.stem for p in KITS_DIR.glob('*.toml'))})")
    d = tomllib.loads(desc.read_text())
    cells = d.get("adder", {}).get("cells")
    if not cells:
        raise EvadeError(f"kit {name}: no [adder.cells] table naming the adder's cells")
    out = {}
    for func, c in cells.items():
        try:
            out[func] = {"name": c["cell"], "stem": d["cell_prefix"] + c["cell"],
                         "drives": tuple(c["drives"]),
                         "out": c["out"], "fit": int(c["fit"])}
        except KeyError as e:
            raise EvadeError(f"kit {name}: [adder.cells] {func} lacks {e.args[0]}") from None
    return out


class Kit:
    """One kit/library/corner, every path resolved from $PDK_ROOT."""

    def __init__(self, name: str = DEFAULT_KIT, liberty_override: Path | None = None):
        desc = KITS_DIR / f"{name}.toml"
        if not desc.exists():
            raise EvadeError(f"unknown kit description '{name}' (have: "
                             f"{', '.join(p.stem for p in KITS_DIR.glob('*.toml'))})")
        self.desc = tomllib.loads(desc.read_text())
        self.name = name
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise EvadeError("PDK_ROOT is not set; point it at the folder holding sky130A")
        self.pdk_root = Path(root)
        if not (self.pdk_root / self.desc["pdk"]).is_dir():
            raise EvadeError(f"kit {self.desc['pdk']} not found under PDK_ROOT={root}")
        self._liberty_override = Path(liberty_override) if liberty_override else None

    def path(self, key: str) -> Path:
        p = self.pdk_root / self.desc[key]
        if not p.exists():
            raise EvadeError(f"kit file '{key}' missing: {p}")
        return p

    def layout_path(self, key: str) -> Path:
        """A [layout] file: under $PDK_ROOT, or under $FLOW_HOME where it starts 'flow:'."""
        rel = self.layout[key]
        if rel.startswith("flow:"):
            root = os.environ.get("FLOW_HOME")
            if not root:
                raise EvadeError(f"FLOW_HOME is not set (kit layout file '{key}')")
            p = Path(root) / rel[5:]
        else:
            p = self.pdk_root / rel
        if not p.exists():
            raise EvadeError(f"kit layout file '{key}' missing: {p}")
        return p

    @property
    def layout(self) -> dict:
        if "layout" not in self.desc:
            raise EvadeError(f"kit {self.name} has no [layout] table")
        return self.desc["layout"]

    @property
    def prefix(self) -> str:
        return self.desc["cell_prefix"]

    @property
    def liberty(self) -> Path:
        return self._liberty_override or self.path("liberty")

    @cached_property
    def conventions(self) -> Conventions:
        return read_conventions(self.liberty)

    @property
    def power_pins(self) -> dict[str, str]:
        return dict(self.desc["power_pins"])

    @property
    def synthesis_cells(self) -> tuple[str, ...]:
        """The cells (names after the prefix) every cell library we write holds beside the
        ones asked for, so that Yosys/ABC can map a design onto it (the kit file says why)."""
        cells = self.desc.get("synthesis_cells")
        if not cells:
            raise EvadeError(f"kit {self.name}: no synthesis_cells (the buffer, inverter and "
                             f"NAND a synthesis library needs)")
        return tuple(sorted(dict.fromkeys(cells)))

    def full_name(self, cell: str) -> str:
        return cell if cell.startswith(self.prefix) else self.prefix + cell

    @cached_property
    def _spice_text(self) -> str:
        return self.path("cell_spice").read_text()

    def subckt_ports(self, cell: str) -> tuple[str, ...]:
        full = self.full_name(cell)
        m = re.search(rf"^\.SUBCKT\s+{re.escape(full)}\s+([^\n]+)$", self._spice_text,
                      re.M | re.I)
        if not m:
            raise EvadeError(f"cell '{cell}' not in kit {self.desc['library']} (no subckt {full})")
        return tuple(m.group(1).split())

    def subckt_text(self, cell: str) -> str:
        full = self.full_name(cell)
        cache = self.__dict__.setdefault("_subckt_cache", {})   # a regex over the whole
        if full in cache:                                       # library file per call
            return cache[full]
        m = re.search(rf"^\.SUBCKT\s+{re.escape(full)}\s.*?^\.ENDS", self._spice_text,
                      re.M | re.S | re.I)
        if not m:
            raise EvadeError(f"cell '{cell}' not in kit {self.desc['library']} (no subckt {full})")
        cache[full] = m.group(0)
        return cache[full]

    def transistor_count(self, cell: str) -> int:
        return len(re.findall(r"^[XM]", self.subckt_text(cell), re.M | re.I))

    def stack_depth(self, cell: str) -> int:
        """Most transistors in series between a rail and the output, in the cell's subckt
        (the output edge's time constant grows with it at equal widths)."""
        import networkx as nx
        ports = self.subckt_ports(cell)
        rails = list(self.power_pins)   # bulk pins are on no channel, so never on a path
        g = nx.MultiGraph()
        for line in self.subckt_text(cell).splitlines()[1:]:
            tok = line.split()
            if tok and tok[0][0] in "XMxm" and len(tok) >= 5:
                g.add_edge(tok[1], tok[3])   # drain - source
        out = self.cell(cell).output.name
        if out not in ports or out not in g:
            raise EvadeError(f"cell '{cell}': output {out} not on a transistor of its subckt")
        depth = 0
        for r in rails:
            if r in g:
                for path in nx.all_simple_paths(g, r, out):
                    if not any(n in rails for n in path[1:-1]):
                        depth = max(depth, len(path) - 1)
        return depth

    @cached_property
    def _cdl_text(self) -> str:
        return self.path("cdl").read_text()

    def cdl_transistors(self, cell: str) -> list[dict]:
        """Transistors of a cell's CDL subcircuit: name, model, w (um), l (um), m x mult."""
        full = self.full_name(cell)
        m = re.search(rf"^\.SUBCKT\s+{re.escape(full)}\s.*?^\.ENDS", self._cdl_text,
                      re.M | re.S | re.I)
        if not m:
            raise EvadeError(f"cell '{cell}' not in the kit's CDL")
        body = re.sub(r"\n\+", " ", m.group(0))   # join continuation lines
        out = []
        for line in body.splitlines():
            if not re.match(r"^M", line, re.I):
                continue
            tok = line.split()
            params = dict(t.split("=", 1) for t in tok if "=" in t)
            out.append({"name": tok[0], "model": tok[5], "w": float(params["w"]),
                        "l": float(params["l"]),
                        "m": float(params.get("m", 1)) * float(params.get("mult", 1))})
        return out

    def cdl_width(self, cell: str) -> float:
        """Total transistor width (um) of a cell, summed from the kit's CDL."""
        cache = self.__dict__.setdefault("_cdl_width", {})
        if cell not in cache:
            cache[cell] = sum(t["w"] * t["m"] for t in self.cdl_transistors(cell))
        return cache[cell]

    def liberty_cell_text(self, cell: str, liberty: Path | None = None) -> str:
        """Text of one cell group of a Liberty file, found by brace matching (the tt file is 12 MB)."""
        full = self.full_name(cell)
        text = _read_cached(liberty or self.path("liberty"))
        m = re.search(rf'\n\s*cell\s*\(\s*"?{re.escape(full)}"?\s*\)\s*\{{', text)
        if not m:
            raise EvadeError(f"cell '{cell}' not in Liberty {liberty or self.path('liberty')}")
        depth, i = 0, m.end() - 1
        while True:
            c = text[i]
            if c == "{":
                depth += 1
            elif c == "}":
                depth -= 1
                if depth == 0:
                    return text[m.start():i + 1]
            i += 1

    def liberty_cell(self, cell: str, liberty: Path | None = None):
        """The cell group parsed by liberty-parser (wrapped in a tiny library)."""
        from liberty.parser import parse_liberty
        lib = parse_liberty("library (x) {\n" + self.liberty_cell_text(cell, liberty) + "\n}\n")
        return lib.get_groups("cell")[0]

    def liberty_tables(self, cell: str, pin: str, table: str, liberty: Path | None = None,
                       out_pin: str | None = None, sense: str | None = None) -> list:
        """[(index_1, index_2, values)] of every TABLE of the cell's timing groups related to
        PIN (only output OUT_PIN and timing_sense SENSE, where given), as numpy arrays."""
        import numpy as np
        out = []
        for p in self.liberty_cell(cell, liberty).get_groups("pin"):
            if out_pin is not None and str(p.args[0]).strip('"') != out_pin:
                continue
            for t in p.get_groups("timing"):
                if str(t.get("related_pin")).strip('"') != pin:
                    continue
                if sense is not None and str(t.get("timing_sense")).strip('"') != sense:
                    continue
                out += [(np.asarray(g.get_array("index_1"), float).ravel(),
                         np.asarray(g.get_array("index_2"), float).ravel(),
                         np.asarray(g.get_array("values"), float))
                        for g in t.groups if g.group_name == table]
        return out

    def cell(self, cell: str) -> CellInfo:
        full = self.full_name(cell)
        ports = self.subckt_ports(cell)
        grp = self.liberty_cell(full)
        pins = []
        for p in grp.get_groups("pin"):
            f = p.get("function")
            pins.append(Pin(str(p.args[0]).strip('"'), str(p["direction"]).strip('"'),
                            str(f).strip('"') if f is not None else None))
        return CellInfo(full, tuple(pins), float(grp["area"]), ports)


_FILE_CACHE: dict[Path, str] = {}


def _read_cached(path: Path) -> str:
    if path not in _FILE_CACHE:
        _FILE_CACHE[path] = Path(path).read_text(errors="replace")
    return _FILE_CACHE[path]
