/*
{% if composed %}
 * {{ name }}: Knowles adder macros composed by EVADE (`evade {{ command }}`): OpenSTA over
 * EVADE's own per-state cell library of the kit's cells, and its driver-waveform library for
 * the cells driven by cells, both from ngspice runs (kit {{ kit }}: {{ model_lib }} section
 * {{ model_section }}, {{ temperature }} C, {{ voltage }} V); each macro refereed by SPICE
 * (evade/views/referee.py) before it was written.
{% else %}
 * {{ name }}: Knowles adder macros characterised by EVADE (`evade {{ command }}`) with
 * ngspice on whole-adder transistor netlists (kit {{ kit }}: {{ model_lib }} section
 * {{ model_section }}, {{ temperature }} C, {{ voltage }} V).
{% endif %}
 * Units, thresholds, slew derate and operating conditions are the kit Liberty header's
 * ({{ kit_liberty }}).
{% if composed %}
 * Grid: index_1 = input slew {{ index_1 }} ({{ time_unit }}), index_2 = load {{ index_2 }}
 * ({{ cap_name }}); every value is OpenSTA's arrival or slew at exactly that point.
{% else %}
 * Grid: index_1 = input slew {{ index_1 }} ({{ time_unit }}), index_2 = load {{ index_2 }}
 * ({{ cap_name }}); every value is one ngspice measurement at exactly that point.
{% endif %}
 * Sensitising vectors: {{ vector_rule }}
{% if composed %}
 * Pin capacitance: per edge, the largest over the pin's vectors of the sum of its loading
 * pins' state capacitances (our cell runs).
{% else %}
 * Pin capacitance: charge through a 0 V source in series with the pin over one input edge
 * / vdd at input slew {{ nominal_slew }} and load {{ nominal_load }}, largest over the vectors.
{% endif %}
 * Limits: max_transition on the inputs and max_capacitance on the outputs are the grid's
 * last indices, the range the tables were characterised for.
 * Area: sum of the kit's cell areas.
 */
library ("{{ name }}") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : {{ units.time_unit }};
    voltage_unit : {{ units.voltage_unit }};
    current_unit : {{ units.current_unit }};
    pulling_resistance_unit : {{ units.pulling_resistance_unit }};
    leakage_power_unit : {{ units.leakage_power_unit }};
    capacitive_load_unit ({{ units.cap_value }}, "{{ units.cap_name }}");
    nom_process : 1.0;
    nom_voltage : {{ voltage }};
    nom_temperature : {{ temperature }};
    input_threshold_pct_rise : {{ th.input_threshold_pct_rise }};
    input_threshold_pct_fall : {{ th.input_threshold_pct_fall }};
    output_threshold_pct_rise : {{ th.output_threshold_pct_rise }};
    output_threshold_pct_fall : {{ th.output_threshold_pct_fall }};
    slew_lower_threshold_pct_rise : {{ th.slew_lower_threshold_pct_rise }};
    slew_upper_threshold_pct_rise : {{ th.slew_upper_threshold_pct_rise }};
    slew_lower_threshold_pct_fall : {{ th.slew_lower_threshold_pct_fall }};
    slew_upper_threshold_pct_fall : {{ th.slew_upper_threshold_pct_fall }};
    slew_derate_from_library : {{ slew_derate }};
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_inout_pin_cap : 0.0;
    default_fanout_load : 1.0;
    default_operating_conditions : "{{ op_name }}";
    operating_conditions ("{{ op_name }}") {
        process : 1.0;
        voltage : {{ voltage }};
        temperature : {{ temperature }};
    }
    lu_table_template ("{{ lut_template }}") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("{{ index_1 }}");
        index_2 ("{{ index_2 }}");
    }
{% if bus %}
    type ("{{ bus_type }}") {
        base_type : "array";
        data_type : "bit";
        bit_width : {{ width }};
        bit_from : {{ width - 1 }};
        bit_to : 0;
        downto : true;
    }
{% endif %}
{% for c in cells %}

    /* {{ c.comment }} */
    cell ("{{ c.name }}") {
        area : {{ c.area }};
{% for g in c.in_groups %}
{% if g.bus %}
        bus ("{{ g.name }}") {
            bus_type : "{{ bus_type }}";
            direction : "input";
{% endif %}
{% for p in g.pins %}
{{ g.indent }}        pin ("{{ p.name }}") {
{{ g.indent }}            direction : "input";
{{ g.indent }}            max_transition : {{ max_transition }};
{{ g.indent }}            capacitance : {{ p.capacitance }};
{{ g.indent }}            rise_capacitance : {{ p.rise }};
{{ g.indent }}            fall_capacitance : {{ p.fall }};
{{ g.indent }}        }
{% endfor %}
{% if g.bus %}
        }
{% endif %}
{% endfor %}
{% for g in c.out_groups %}
{% if g.bus %}
        bus ("{{ g.name }}") {
            bus_type : "{{ bus_type }}";
            direction : "output";
{% endif %}
{% for p in g.pins %}
{{ g.indent }}        pin ("{{ p.name }}") {
{{ g.indent }}            direction : "output";
{{ g.indent }}            max_capacitance : {{ max_capacitance }};
{{ g.indent }}            function : "{{ p.function }}";
{% for t in p.timing %}
{{ g.indent }}            timing () {
{{ g.indent }}                related_pin : "{{ t.pin }}";
{{ g.indent }}                timing_sense : "{{ t.sense }}";
{{ g.indent }}                timing_type : "combinational";
{% for tab in t.tables %}
{{ g.indent }}                {{ tab.name }} ("{{ lut_template }}") {
{{ g.indent }}                    values ({% for row in tab.rows %}"{{ row }}"{% if not loop.last %}, \
{{ g.indent }}                        {% endif %}{% endfor %});
{{ g.indent }}                }
{% endfor %}
{{ g.indent }}            }
{% endfor %}
{{ g.indent }}        }
{% endfor %}
{% if g.bus %}
        }
{% endif %}
{% endfor %}
    }
{% endfor %}
}
