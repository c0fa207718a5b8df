# Peer characteriser attempt (issue 3), measured in the founding session


**No peer numbers.** Measured reasons (peers installed only into `build/peer-venv`, never `.venv`):

- **lctime** (the nearest characteriser on PyPI): `build/peer-venv/bin/pip install lctime` -> `Could not find a version that satisfies the requirement lctime (from versions: none)`: the package index reachable here serves no distribution of it, so it cannot be run.
- **charlib 1.0.0** (+ PySpice 1.5, `simulator: ngspice-shared` on ngspice 45's libngspice): made to start through a thin wrapper in `build/peer/charlib/`: a subckt `INV1W A Y VPWR VGND` that ties VPB->VPWR and VNB->VGND (charlib wires every pin it does not know to one floating node `wfloat0`), and a YAML config with the kit header's thresholds (20/80 slew, 50/50 delay) and full-ramp input slews (charlib drives a 0-100% PWL ramp, so the slews given were the Liberty slews x derate / 0.6), sky130 models `.lib ... tt`, 1 ps time step. On inv_1 with only 2 slews x 2 loads: the first run (400 s timeout) finished input capacitance and 4 of the 8 delay simulations and wrote no library; the second run did 1 simulation in 14 min before its process died, with nothing in the log and no library (the machine had a load average of 26-29 on 8 cores from other sessions' ngspice runs). charlib runs every (slew, load, arc) point as its own PySpice simulation that loads the sky130 models again (~5 s alone) and runs 0-100% ramps with long settle times: measured >= 60 s per point under that load (about 100 s per point in the first run), against about 0.2-1 s per point for ours (table below). It produced no numbers to compare within the 20-minute timebox.

So section 3's comparison is not done; sections 1-2 (fresh ngspice at unseen points, the shipped tables) are the independent references.
