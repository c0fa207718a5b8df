# Spec values pinned by tests/test_spec.py (issue 18 part 2): what the project must use, each
# with where it comes from. A changed number in the code, the kit or here fails that test.

[kit_header]
liberty = { value = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib", source = "kit: the sky130_fd_sc_hd typical Liberty (kit description sky130A_hd_tt)" }
input_threshold_pct_rise = { value = 50.0, source = "kit Liberty header, library group" }
input_threshold_pct_fall = { value = 50.0, source = "kit Liberty header, library group" }
output_threshold_pct_rise = { value = 50.0, source = "kit Liberty header, library group" }
output_threshold_pct_fall = { value = 50.0, source = "kit Liberty header, library group" }
slew_lower_threshold_pct_rise = { value = 20.0, source = "kit Liberty header, library group" }
slew_upper_threshold_pct_rise = { value = 80.0, source = "kit Liberty header, library group" }
slew_lower_threshold_pct_fall = { value = 20.0, source = "kit Liberty header, library group" }
slew_upper_threshold_pct_fall = { value = 80.0, source = "kit Liberty header, library group" }
slew_derate_from_library = { value = 1.0, source = "kit Liberty header, library group" }
time_unit = { value = "1ns", source = "kit Liberty header, library group" }
voltage_unit = { value = "1V", source = "kit Liberty header, library group" }
current_unit = { value = "1mA", source = "kit Liberty header, library group" }
pulling_resistance_unit = { value = "1kohm", source = "kit Liberty header, library group" }
leakage_power_unit = { value = "1nW", source = "kit Liberty header, library group" }
capacitive_load_unit = { value = [1.0, "pf"], source = "kit Liberty header, library group" }
nom_process = { value = 1.0, source = "kit Liberty header, library group" }
nom_voltage = { value = 1.8, source = "kit Liberty header, library group" }
nom_temperature = { value = 25.0, source = "kit Liberty header, library group" }
default_max_transition = { value = 1.5, source = "kit Liberty header, library group (the cell grids' slew range)" }
default_operating_conditions = { value = "tt_025C_1v80", source = "kit Liberty header, library group" }
operating_conditions = { value = { process = 1.0, voltage = 1.8, temperature = 25.0 }, source = "kit Liberty header, operating_conditions (\"tt_025C_1v80\")" }

[corner]
kit_description = { value = "sky130A_hd_tt", source = "specification: one kit, sky130A sky130_fd_sc_hd, typical corner (evade/kit/kits)" }
process = { value = "tt", source = "specification: typical corner; kit Liberty file name tt_025C_1v80" }
temperature_c = { value = 25.0, source = "kit Liberty file name tt_025C_1v80 and its nom_temperature" }
voltage_v = { value = 1.8, source = "kit Liberty file name tt_025C_1v80 and its nom_voltage" }
model_lib = { value = "sky130A/libs.tech/combined/sky130.lib.spice", source = "kit: combined sky130 ngspice model library" }
model_section = { value = "tt", source = "kit: the model library's typical section, paired with the tt Liberty" }

[sta]
input_slew_ns = { value = 0.05, source = "specification: evade/sizing/method.toml input_slew, EVADE's choice (the papers state none)" }
out_load_aoai = { value = 1.5, source = "paper: Choi & Swartzlander Sec. 5, output load 1.5 x C_in of the AOI/OAI" }
aoai_cell_pin = { value = ["sky130_fd_sc_hd__a21oi_1", "A1"], source = "specification: evade/decks/build.py, the AOI's C_in is a21oi A1 from the effort fits" }
timing_derate = { value = 1.0, source = "specification: no derates (OpenSTA's default, set by no script)" }
layout_slew_ns = { value = 0.1, source = "specification: the macros' nominal point, the measurements document's 'Layout spine (issue 17)', STA against SPICE (0.1 ns)" }
layout_load_pf = { value = 0.01, source = "specification: the macros' nominal point, the measurements document's 'Layout spine (issue 17)', STA against SPICE (0.01 pF)" }
views_nominal_slew_ns = { value = 0.1, source = "specification: evade/views/deck.py, the Verilog specify / SDF point and pin capacitances" }
views_nominal_load_pf = { value = 0.01, source = "specification: evade/views/deck.py, the Verilog specify / SDF point" }

[yosys]
# Yosys maps the structural netlist onto the kit's cells without restructuring: it is fed a
# Liberty (cells read as black boxes) and a tie cell, and no number
tie_cell = { value = "sky130_fd_sc_hd__conb_1", source = "kit cell library: the constant cell (HI/LO pins)" }
script_commands = { value = ["read_liberty", "read_verilog", "hierarchy", "flatten", "hilomap", "opt_clean", "tee", "write_verilog"], source = "specification: no synth/abc/opt, every instance kept" }

[extraction]
rcx_rules = { value = "flow:platforms/sky130hd/rcx_patterns.rules", source = "kit description [layout] rcx_rules: ORFS platform sky130hd OpenRCX rules" }
rcx_corner_index = { value = 0, source = "tcl/layout_pnr.tcl define_process_corner -ext_model_index 0: the rules file's one model" }
rcx_rules_models = { value = [0], source = "ORFS sky130hd rcx_patterns.rules: DensityModel 0 only (one RC corner)" }
magicrc = { value = "sky130A/libs.tech/magic/sky130A.magicrc", source = "kit description [layout] magicrc" }
magic_tech = { value = "sky130A", source = "kit magicrc: tech load sky130A.tech, halts unless tech name is sky130A" }
magic_tech_file = { value = "sky130A/libs.tech/magic/sky130A.tech", source = "kit magicrc: tech load $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech" }
magic_extract_style = { value = "ngspice()", source = "kit sky130A.tech: first extract style and variant, Magic's default (no script selects another)" }

[ngspice]
num_threads = { value = 1, source = "specification: one solver thread per session (the measurements document's 'Measured facts that shaped the harness'; 8 parallel sessions ran ~8x slower without it)" }
itl1 = { value = 100, source = "ngspice 45 manual: ITL1 default, stated in evade/spice/runner.py" }
itl2 = { value = 50, source = "ngspice 45 manual: ITL2 default, stated in evade/spice/runner.py" }
itl4 = { value = 10, source = "ngspice 45 manual: ITL4 default, stated in evade/spice/runner.py" }
kit_spinit = { value = ["set ngbehavior=hsa", "set ng_nomodcheck"], source = "kit sky130A/libs.tech/combined/spinit (non-comment lines)" }
