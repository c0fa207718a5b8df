/*
 * {{ name }}: characterised by EVADE (`evade cells`) with ngspice on the kit's own netlists.
 * Kit {{ kit }}: models {{ model_lib }} section {{ model_section }}, {{ temperature }} C, {{ voltage }} V.
 * Units, delay/slew thresholds and slew derate are the kit Liberty header's.
 * Index rule: input slew = {{ slew_rule }}; load = {{ load_rule }}.
 * Every table value is one ngspice measurement at exactly that (slew, load).
 * Pin capacitance: charge through a 0 V source in series with the pin over one input edge
 * / vdd, output unloaded, at input slew {{ cin_slew }}; the largest over the pin's
 * sensitising side-input states.
{% if per_state %}
 * One timing group per sensitising side-input state, with its `when` where the pin has
 * several (OpenSTA selects it under case analysis, and takes the largest where the side
 * inputs are not constant). Every side state's pin capacitance, the states that hold the
 * output among them, is in caps.json beside this file (evade/cells/library.py).
{% else %}
 * A timing group whose pin has several sensitising side-input states holds, point by point,
 * the worst (largest) value over those states; the comment above it says which state was
 * worst at how many of the {{ n_points }} points.
{% endif %}
{% if driver %}
 * Every input edge of every table is the normalised driver waveform below
 * ({{ driver }}_rise, {{ driver }}_fall: a measured cell edge stretched to the slew index),
 * not a linear ramp: the tables of cells driven by other cells (evade/cells/waveform.py).
{% endif %}
 */
library ("{{ name }}") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "{{ units.time }}";
    voltage_unit : "{{ units.voltage }}";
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
    default_max_transition : {{ max_transition }};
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
    lu_table_template ("{{ table_template }}") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("{{ template_index }}");
        index_2 ("{{ template_index }}");
    }
{% if driver %}
{{ driver_groups }}{% endif %}
{% for c in cells %}

    cell ("{{ c.name }}") {
        area : {{ c.area }};
{% if driver %}
        driver_waveform_rise : "{{ driver }}_rise";
        driver_waveform_fall : "{{ driver }}_fall";
{% endif %}
{% for p in c.inputs %}
        pin ("{{ p.name }}") {
            direction : "input";
            capacitance : {{ p.capacitance }};
            rise_capacitance : {{ p.rise }};
            fall_capacitance : {{ p.fall }};
        }
{% endfor %}
        pin ("{{ c.output }}") {
            direction : "output";
            function : "{{ c.function }}";
{% for g in c.groups %}
            /* {{ g.comment }} */
            timing () {
                related_pin : "{{ g.pin }}";
                timing_sense : "{{ g.sense }}";
                timing_type : "combinational";
{% if g.when %}
                when : "{{ g.when }}";
                sdf_cond : "{{ g.when }}";
{% endif %}
{% for t in g.tables %}
                {{ t.name }} ("{{ table_template }}") {
                    index_1 ("{{ c.index_1 }}");
                    index_2 ("{{ c.index_2 }}");
                    values ({% for row in t.rows %}"{{ row }}"{% if not loop.last %}, \
                        {% endif %}{% endfor %});
                }
{% endfor %}
            }
{% endfor %}
        }
    }
{% endfor %}
}
