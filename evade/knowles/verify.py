"""Function check of generated netlists with Icarus Verilog and the kit's cell models.

The reference is Verilog's own `a + b + cin` evaluated by the simulator, not our graph.
"""
from __future__ import annotations

import random
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from evade import EvadeError
from evade.knowles.netlist import verilog_models

RESULT = re.compile(r"^RESULT (\S+) (\d+) (\d+)(?: (\S+) (\S+) (\S+) (\S+))?$", re.M)


def corner_vectors(width: int) -> list[tuple[int, int, int]]:
    """Carry-chain corners: full propagate, alternating bits, single long carries."""
    m = (1 << width) - 1
    alt = int("10" * (width // 2), 2)
    v = [(0, 0, 0), (0, 0, 1), (m, 0, 1), (m, 1, 0), (m, 1, 1), (m, m, 0), (m, m, 1),
         (alt, alt ^ m, 0), (alt, alt ^ m, 1), (alt, alt, 0), (alt, alt, 1),
         (alt ^ m, alt ^ m, 1), (1 << (width - 1), 1 << (width - 1), 0)]
    for k in range(width):
        v += [((1 << k) - 1, 1, 0), ((1 << k) - 1, 0, 1), (m ^ (1 << k), 1 << k, 1),
              (m >> k, 1 << 0, 0), ((m << k) & m, (1 << k), 0)]
    return sorted(set(v))


def random_vectors(width: int, count: int, seed: int = 1) -> list[tuple[int, int, int]]:
    rng = random.Random(seed * 1000 + width)
    return [(rng.getrandbits(width), rng.getrandbits(width), rng.getrandbits(1))
            for _ in range(count)]


def _testbench(width: int, names: list[str], nvec: int | None) -> str:
    """nvec None: exhaustive loops over a, b, cin; else read nvec lines of vec.hex."""
    W = width
    lines = ["`timescale 1ns / 1ps", "module tb;",
             f"  reg [{W - 1}:0] a, b; reg cin; reg [{W}:0] want;",
             "  integer nv, i;"]
    for k, n in enumerate(names):
        lines += [f"  wire [{W - 1}:0] s{k}; wire c{k}; integer e{k}; reg [{W}:0] f{k};",
                  f"  {n} u{k} (.a(a), .b(b), .cin(cin), .s(s{k}), .cout(c{k}));"]
    check = []
    for k in range(len(names)):
        check += [f"      if ({{c{k}, s{k}}} !== want) begin",
                  f"        if (e{k} == 0) $display(\"FIRST {names[k]} %h %h %b %h %h\", a, b, cin, {{c{k}, s{k}}}, want);",
                  f"        e{k} = e{k} + 1; end"]
    body = ["    #1 want = a + b + cin;"] + check + ["    nv = nv + 1;"]
    lines.append("  task step; begin")
    lines += body
    lines.append("  end endtask")
    init = ["  initial begin", "    nv = 0;"] + [f"    e{k} = 0;" for k in range(len(names))]
    if nvec is None:
        n2 = 1 << W
        init += [f"    for (i = 0; i < {2 * n2 * n2}; i = i + 1) begin",
                 "      {a, b, cin} = i; step;", "    end"]
    else:
        init += [f"    begin : rd reg [{2 * W + 3}:0] mem [0:{nvec - 1}];",
                 "      $readmemh(\"vec.hex\", mem);",
                 f"      for (i = 0; i < {nvec}; i = i + 1) begin",
                 f"        a = mem[i][{2 * W + 3}:{W + 4}]; b = mem[i][{W + 3}:4]; cin = mem[i][0]; step;",
                 "      end", "    end"]
    init += [f"    $display(\"RESULT {n} %0d %0d\", nv, e{k});" for k, n in enumerate(names)]
    init += ["    $finish;", "  end", "endmodule"]
    return "\n".join(lines + init) + "\n"


def run_icarus(adders, vectors=None, workdir: Path | None = None,
               power_pins: bool = False) -> dict[str, dict]:
    """Simulate adders of one width; vectors None = exhaustive (small widths only).

    Returns {name: {'vectors': n, 'errors': e, 'first': line or None}}.
    """
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise EvadeError("iverilog/vvp not found on PATH (Icarus Verilog is needed for verify)")
    widths = {a.width for a in adders}
    if len(widths) != 1:
        raise ValueError("one width per run")
    W = widths.pop()
    if vectors is None and W > 8:
        raise EvadeError(f"exhaustive simulation of width {W} is too large")
    tmp = None
    if workdir is None:
        tmp = tempfile.TemporaryDirectory(prefix="evade_knowles_")
        workdir = Path(tmp.name)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        names = [a.name for a in adders]
        (workdir / "adders.v").write_text("".join(a.verilog() for a in adders))
        nvec = None
        if vectors is not None:
            nvec = len(vectors)
            digits = (2 * W + 4) // 4
            with open(workdir / "vec.hex", "w") as fh:
                for a, b, c in vectors:
                    fh.write(f"{(a << (W + 4)) | (b << 4) | c:0{digits}x}\n")
        (workdir / "tb.v").write_text(_testbench(W, names, nvec))
        defs = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"] + (["-DUSE_POWER_PINS"] if power_pins else [])
        cmd = ["iverilog", "-g2012", *defs, "-o", "sim", "tb.v", "adders.v",
               *map(str, verilog_models())]
        if power_pins:
            # power pins need the supplies tied in the testbench
            tb = (workdir / "tb.v").read_text().replace(
                "(.a(a)", "(.VPWR(vdd), .VGND(vss), .a(a)").replace(
                "module tb;", "module tb;\n  supply1 vdd; supply0 vss;")
            (workdir / "tb.v").write_text(tb)
        p = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True)
        if p.returncode:
            raise EvadeError(f"iverilog failed: {p.stderr.strip().splitlines()[:3]}")
        p = subprocess.run(["vvp", "-n", "sim"], cwd=workdir, capture_output=True, text=True)
        if p.returncode:
            raise EvadeError(f"vvp failed: {p.stderr.strip()[:200]}")
        out = {}
        for m in RESULT.finditer(p.stdout):
            out[m.group(1)] = {"vectors": int(m.group(2)), "errors": int(m.group(3)), "first": None}
        for line in p.stdout.splitlines():
            if line.startswith("FIRST "):
                out[line.split()[1]]["first"] = line
        missing = set(names) - set(out)
        if missing:
            raise EvadeError(f"simulation produced no result for {sorted(missing)}")
        return out
    finally:
        if tmp is not None:
            tmp.cleanup()
