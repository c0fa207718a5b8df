"""Run the independent readers on written views: OpenSTA, Yosys, Icarus."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from evade import ROOT, EvadeError
from evade.readers import sta_lines
from evade.spec.gates import READERS_SILENT, YOSYS_MAPS
from evade.spice import render
from evade.views.writers import SDF_DESIGN, top_text

TCL = ROOT / "tcl" / "views_read.tcl"


def _run(cmd, cwd=None, env=None):
    r = subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


def sta_read(lib: Path, cell: dict, sdf: Path | None, work: Path) -> str:
    """OpenSTA output (empty when clean) of reading lib, linking the wrapper, reading sdf."""
    work.mkdir(parents=True, exist_ok=True)
    net = work / "evade_top.v"
    net.write_text(top_text(cell))
    env = dict(os.environ, EVADE_LIB=str(lib), EVADE_NET=str(net), EVADE_TOP=SDF_DESIGN,
               EVADE_SDF=str(sdf) if sdf else "")
    rc, out = _run(["sta", "-no_init", "-no_splash", "-exit", str(TCL)], env=env)
    return "\n".join(sta_lines(rc, out))


def yosys_read(lib: Path, cell: dict, work: Path) -> tuple[int, str]:
    work.mkdir(parents=True, exist_ok=True)
    net = work / "evade_top.v"
    net.write_text(top_text(cell))
    env = dict(os.environ, TMPDIR="/tmp")
    script = (f"read_liberty -lib {lib}; read_verilog {net}; hierarchy -check -top "
              f"{SDF_DESIGN}; stat")
    return _run(["yosys", "-p", script], env=env)


def icarus(tb_ctx: dict, sources: list, work: Path, defines=()) -> str:
    work.mkdir(parents=True, exist_ok=True)
    tb = work / f"tb_{tb_ctx['mode']}.v"
    tb.write_text(render("views_tb.v.j2", **tb_ctx))
    vvp = work / f"tb_{tb_ctx['mode']}.vvp"
    rc, out = _run(["iverilog", "-gspecify", *[f"-D{d}" for d in defines], "-o", str(vvp),
                    str(tb), *map(str, sources)])
    if rc:
        raise EvadeError(f"iverilog failed on {tb}: {out[-500:]}")
    rc, out = _run(["vvp", "-n", str(vvp)], cwd=work)
    if rc:
        raise EvadeError(f"vvp failed on {vvp}: {out[-500:]}")
    return out


def timing_steps(adder):
    """Variant-0 sensitising vector of every input: one toggle step each."""
    from evade.views.arcs import vectors
    steps = []
    for v in vectors(adder):
        if v.variant:
            continue
        steps.append(dict(n=len(steps), a=v.a, b=v.b, cin=v.cin, pin=v.pin))
    return steps


def parse_changes(out: str) -> dict:
    """{step: (t_toggle, [(output, new value, time)])}"""
    res, cur = {}, None
    for line in out.splitlines():
        m = re.match(r"STEP (\d+) ([0-9.]+)", line)
        if m:
            cur = int(m.group(1))
            res[cur] = (float(m.group(2)), [])
            continue
        m = re.match(r"CHG (\S+) ([01xz]) ([0-9.]+)", line)
        if m and cur is not None:
            res[cur][1].append((m.group(1), m.group(2), float(m.group(3))))
    return res


def yosys_instantiated(rc: int, out: str, cell: str) -> bool:
    """Yosys read the library and instantiated the macro: exit 0, no warning and `stat`
    counting one instance of the cell (a run that printed nothing did not)."""
    return (rc == 0 and "warning" not in out.lower()
            and re.search(rf"^\s*1\s+{re.escape(cell)}\s*$", out, re.M) is not None)


def readers_check(lib: Path, cells: list[dict], folder: Path) -> int:
    """OpenSTA reads LIB, links each macro and reads its SDF printing nothing, and Yosys
    instantiates each macro from LIB. Raises naming the macro and the first line printed.
    Returns the number of macros checked."""
    import shutil
    import tempfile
    for tool in ("sta", "yosys"):
        if not shutil.which(tool):
            raise EvadeError(f"{tool} not found on PATH: the written views cannot be checked")
    if not cells:
        raise EvadeError(f"no macros to read from {Path(lib).name}: nothing was checked")
    with tempfile.TemporaryDirectory(prefix="evade-read-") as tmp:
        for c in cells:
            out = sta_read(lib, c, folder / f"{c['cell']}.sdf", Path(tmp) / c["cell"] / "sta")
            lines = [ln for ln in out.splitlines() if ln.strip()]
            if not READERS_SILENT.passes(len(lines)):
                raise EvadeError(f"OpenSTA on {lib.name} / {c['cell']}.sdf printed: "
                                 + " | ".join(lines[:3]))
            rc, out = yosys_read(lib, c, Path(tmp) / c["cell"] / "yosys")
            if not YOSYS_MAPS.passes(int(not yosys_instantiated(rc, out, c["cell"]))):
                err = ([ln for ln in out.splitlines() if re.search(r"ERROR|warning", ln, re.I)]
                       or out.splitlines()[-1:])
                raise EvadeError(f"Yosys could not instantiate {c['cell']} from {lib.name}: "
                                 f"{err[0] if err else '(no output)'}")
    return len(cells)


def written_figures(lib: Path, cells: list[dict], folder: Path) -> dict:
    """Counts for the unmet list, read back from the written files (not from the data the
    writers took): macros whose Liberty cell has, for every arc of its function, a timing
    group with related_pin, the timing_sense and the four NLDM tables of the grid's size;
    whose Verilog has one specify path per arc; whose SDF has one IOPATH per arc."""
    from liberty.parser import parse_liberty
    from evade.views.writers import TABLES
    parsed = parse_liberty(Path(lib).read_text())
    by_name = {str(g.args[0]).strip('"'): g for g in parsed.get_groups("cell")}
    ok = {"liberty": 0, "verilog": 0, "sdf": 0}
    for c in cells:
        want = {tuple(k.split("->")): a["sense"] for k, a in c["arcs"].items()}
        shape = (len(c["slews"]), len(c["loads"]))
        grp = by_name.get(c["cell"])
        got = {}
        if grp is not None:
            pins = [p for b in grp.get_groups("bus") for p in b.get_groups("pin")]
            pins += grp.get_groups("pin")
            for p in pins:
                for t in p.get_groups("timing"):
                    tabs = {g.group_name: g.get_array("values") for g in t.groups}
                    full = all(t_ in tabs and tuple(tabs[t_].shape) == shape for t_ in TABLES)
                    sense = str(t["timing_sense"]).strip('"') if t["timing_sense"] else None
                    rel = str(t["related_pin"]).strip('"') if t["related_pin"] else None
                    if full and rel:
                        got[(rel, str(p.args[0]).strip('"'))] = sense
        ok["liberty"] += got == want
        v = (Path(folder) / f"{c['cell']}.v").read_text() if \
            (Path(folder) / f"{c['cell']}.v").exists() else ""
        spec = v.split("specify", 1)[1].split("endspecify", 1)[0] if "endspecify" in v else ""
        ok["verilog"] += len(re.findall(r"=>", spec)) == len(want)
        sdf = (Path(folder) / f"{c['cell']}.sdf")
        ok["sdf"] += sdf.exists() and len(re.findall(r"\(IOPATH ", sdf.read_text())) == len(want)
    return ok
