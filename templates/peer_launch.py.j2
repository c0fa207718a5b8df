# EVADE launcher for CharLib {{ charlib_version }}, rendered by evade/cells/peer.py; runs with the
# peer venv's python (build/peer-venv), never the project's. Usage: python launch.py CELL_DIR
#
# Two shims around PySpice {{ pyspice_version }}'s ngspice-shared backend; CharLib's decks,
# measurements, harness choice and Liberty writer are untouched.
#
# 1. `.measure` results. CharLib reads them from PySpice's Analysis (`analysis['prop_in_out']`);
#    its README installs "our customized version of PySpice" from git for that, which the
#    registry's PySpice lacks: there ngspice only prints them ("Measurements for Transient
#    Analysis" / "name = value"). The shim hands exactly those printed values to the Analysis.
#    A measurement ngspice reports as failed (or does not print) stays missing, so CharLib
#    stops with an IndexError naming it: never a default value.
# 2. One fresh ngspice per simulation. With ngspice 45's shared library, loading a circuit gets
#    slower with every circuit loaded before it in the same process, `remcirc` or not
#    (measured here on the same inv_1 deck: 8.3, 20.5, 45.7 s for the 1st, 2nd, 3rd load);
#    CharLib loads one circuit per (arc, slew, load). So each simulation runs in a forked child
#    of this process (the library initialised, no circuit loaded yet) that sends back the plot's
#    vectors and ngspice's output; the Analysis is built here exactly as PySpice builds it.
import os
import pickle
import re
import sys

from PySpice.Spice.NgSpice import Simulation as _sim
from PySpice.Spice.NgSpice.Shared import Plot, Vector

_MEAS = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b")


def measurements(lines):
    """{name: value} from the `Measurements for ...` blocks ngspice printed."""
    out, inside = {}, False
    for ln in lines:
        if ln.strip().startswith("Measurements for"):
            inside = True
            continue
        if inside:
            m = _MEAS.match(ln)
            if m:
                out[m.group(1).lower()] = float(m.group(2))
            elif ln.strip():
                inside = False
    return out


def _in_child(ng, netlist):
    """Load and run `netlist` in a forked child; -> (plot name, [(name, type, data)], stdout)."""
    r, w = os.pipe()
    pid = os.fork()
    if pid == 0:   # child
        os.close(r)
        try:
            ng.destroy()
            ng.load_circuit(netlist)
            ng.run()
            name = ng.last_plot
            vectors = []
            if name != "const":
                vectors = [(k, int(v._type), v._data) for k, v in ng.plot(None, name).items()]
            payload = ("ok", name, vectors, list(ng._stdout))
        except BaseException as e:   # handed to the parent, which raises it
            payload = ("error", f"{type(e).__name__}: {e}", [], list(getattr(ng, "_stdout", [])))
        try:
            with os.fdopen(w, "wb") as f:
                pickle.dump(payload, f)
        finally:
            os._exit(0)
    os.close(w)
    with os.fdopen(r, "rb") as f:
        data = f.read()
    _, status = os.waitpid(pid, 0)
    if not data:
        raise RuntimeError(f"ngspice child process ended (status {status}) without a result")
    kind, name, vectors, stdout = pickle.loads(data)
    if kind == "error":
        tail = [ln for ln in stdout if ln.strip()][-3:]
        raise RuntimeError(f"ngspice simulation failed: {name}; last output: {tail}")
    return name, vectors, stdout


def _run(self, analysis_method, *args, **kwargs):
    # as NgSpiceSharedCircuitSimulator._run, with the ngspice work in a child process
    super(_sim.NgSpiceSharedCircuitSimulator, self)._run(analysis_method, *args, **kwargs)
    ng = self._ngspice_shared
    name, vectors, stdout = _in_child(ng, str(self))
    self.reset_analysis()
    if name == "const":
        raise NameError("Simulation failed")
    plot = Plot(self, name)
    for vname, vtype, data in vectors:
        plot[vname] = Vector(ng, vname, ng.simulation_type[vtype], data)
    analysis = plot.to_analysis()
    for k, v in measurements(stdout).items():
        analysis._internal_parameters[k] = v
    return analysis


_sim.NgSpiceSharedCircuitSimulator._run = _run

if __name__ == "__main__":
    from charlib.characterizer.run import main
    sys.argv = ["charlib", "run", sys.argv[1]]  # the cell's folder, holding charlib.yml
    sys.exit(main())
