# Driver waveform study (issue 27, the cout fall_transition miss)

Does a normalised driver waveform (Liberty's `normalized_driver_waveform`: one voltage-time
shape, stretched so its 20-80 % time equals the table's slew index) reproduce a cell's delay
and transition when it is driven by another cell, where a linear ramp does not?

**Run** on 2026-12-18 (AMD EPYC host, ngspice 45 `-b`, one thread per run, cores 4-7,
sky130A `tt`, sky130_fd_sc_hd, 25 C, 1.8 V, the kit's spinit and the project's iteration
limits). The scripts are kept here as they ran, except that the kit comes from `$PDK_ROOT` and the
runs go to `$WAVE_RUNS` (default: `wave/runs` under the temporary folder), where the run
used fixed paths; they are a study,
not part of the package, and no test reads them.

1. `ref.py main '{"a21oi_1":[0,1,2,4,6,9,12,15],"o21ai_1":[0,1,2,4,6,9,12,15],"nand2_1":[0,2,4,6,9,12,15],"inv_1":[2,4,6,9,12,15]}'`:
   a driver (a21oi_1 A1 with A2=1, B1=0; o21ai_1 A1 with A2=0, B1=1; nand2_1 A with B=1;
   inv_1) fed linear ramps of 50 and 150 ps (20-80), its output loaded by C_x (fF, the
   lists above) and by the cell under test (inv_1, or nand2_1 A with B=1) with 10 or 50 fF
   on its output. The in-circuit delay (50 %) and transition (20-80 %) of the cell under
   test, and the driver's output edge.
2. `shapes.py`: each recorded edge normalised, t' = (t - t50) / (t80 - t20) (a falling
   edge read as 1 - v/vdd); candidates: the mean over every recorded edge, rise and fall
   apart (`avg_rise`, `avg_fall`), one mean for both, and the inv_1 -> inv_1 edge.
3. `replica.py lin,replay,invinv_rise_1,invinv_2,avg_both_1,avg_2,... rep_all.json`: the
   same cell under test and load driven by an ideal PWL source with the recorded edge's
   50 % time and 20-80 % slew, shaped as a linear ramp (`lin`, what our cell tables use), as
   the recorded edge itself (`replay`, the harness check) or as a candidate shape.
4. `analyse.py`, `breakdown.py` -> `analyse_all.txt`, `breakdown_all.txt`.

A few candidates of `rep_all.json` (`med_*`, `invmed_*`, `loo*`, `sbin*`) were added to
`shapes.json` by a step that was not kept; the figures below use only the kept ones.

**Measured** (356 cases with the in-circuit input slew 40-180 ps; error of the stimulus
against in-circuit, %):

| stimulus | delay mean / rms / worst | transition mean / rms / worst |
|---|---:|---:|
| linear ramp (`lin`) | -3.6 / 4.5 / 9.8 | -4.3 / 6.0 / 16.7 |
| replay of the recorded edge | -0.0 / 0.0 / 0.1 | +0.0 / 0.0 / 0.0 |
| one mean shape for both edges (`avg_both_1`) | +0.3 / 2.8 / 8.1 | -0.5 / 1.9 / 7.2 |
| mean rise and mean fall shapes (`avg_2`) | +0.1 / 2.2 / 6.7 | -0.2 / 1.2 / 5.5 |

The linear ramp's transition error is largest on a rising input at 10 fF: an a21oi_1
rising edge of about 78 ps into inv_1 at 10 fF reads -15 to -16 % (the composed sample's
cout fall_transition at 0.01 pF reads -12.8 % against its SPICE referee, the same cause).
With the mean shapes the transition is within 5.5 % everywhere. What remains of the delay
error follows the driver's own input-to-output slew ratio, which a table indexed by its
own input slew does not see.

Mean normalised shapes (`shapes.json` `avg_rise` / `avg_fall`, at the levels of `levels`):
the rising edge reaches 90 % at +0.87 and 99 % at +2.97 (a linear ramp: +0.67, +0.82), the
falling edge (1 - v/vdd) 90 % at +0.73.

Not done: cell tables measured with these shapes (the composed macros' inner edges) and
the macros recomposed and refereed over them; the unmet list's `compose.*` rows say so.
