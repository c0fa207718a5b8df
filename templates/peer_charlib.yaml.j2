# EVADE: CharLib (1.0.0) configuration for {{ cell }}, rendered by evade/cells/peer.py.
# Thresholds are the kit Liberty header's ({{ header }}).
settings:
  lib_name: {{ lib_name }}
  simulator: {{ simulator }}
  results_dir: {{ results_dir }}
  units:
    time: ns
    voltage: V
    capacitive_load: pF
  named_nodes:
    vdd:
      name: {{ vpwr }}
      voltage: {{ vdd }}
    vss:
      name: {{ vgnd }}
      voltage: 0
  # delay thresholds (input and output) and slew thresholds, fractions of VDD
  logic_thresholds:
    low: {{ slew_lower }}
    high: {{ slew_upper }}
    low_to_high: {{ delay_rise }}
    high_to_low: {{ delay_fall }}
  # the same thresholds, in percent, as CharLib writes them into its Liberty header
  input_threshold_pct_rise: {{ pct.input_threshold_pct_rise }}
  input_threshold_pct_fall: {{ pct.input_threshold_pct_fall }}
  output_threshold_pct_rise: {{ pct.output_threshold_pct_rise }}
  output_threshold_pct_fall: {{ pct.output_threshold_pct_fall }}
  slew_lower_threshold_pct_rise: {{ pct.slew_lower_threshold_pct_rise }}
  slew_upper_threshold_pct_rise: {{ pct.slew_upper_threshold_pct_rise }}
  slew_lower_threshold_pct_fall: {{ pct.slew_lower_threshold_pct_fall }}
  slew_upper_threshold_pct_fall: {{ pct.slew_upper_threshold_pct_fall }}
  nom_voltage: {{ vdd }}
  temperature: {{ temperature }}
  nom_temperature: {{ temperature }}
  cell_defaults:
    models:
      - {{ model_lib }} {{ model_section }}
    # CharLib drives a 0-100% linear ramp of this length (ns); it is not a Liberty slew.
    # Liberty slews {{ liberty_slews | join(', ') }} ns (measured {{ slew_lower_pct }}-{{ slew_upper_pct }}%,
    # slew_derate_from_library {{ derate }}) are full ramps of slew x derate / ({{ slew_upper }} - {{ slew_lower }}):
    slews: [{{ ramps | join(', ') }}]
    # output loads (pF)
    loads: [{{ loads | join(', ') }}]
    # transient time step (ns); ngspice's largest step is also this
    simulation_timestep: {{ timestep }}
    plots: none
cells:
  {{ lib_cell }}:
    netlist: {{ netlist }}
    area: {{ area }}
    inputs: [{{ inputs | join(', ') }}]
    outputs: [{{ output }}]
    functions:
      - {{ output }}={{ function }}
