// {{ name }}: Knowles adder macro ({{ comment }}), behavioural model written by EVADE.
// Function: {cout, s} = a + b + cin (checked against the gate-level netlist in tests).
// Ports a, b, s are vectors outside; inside, each bit is a scalar named like the Liberty
// bus bit (escaped \a[3] ), because Icarus specify paths take no bit selects.
// specify path delays = the macro's Liberty tables at input slew {{ nominal_slew }} and
// load {{ nominal_load }} ({{ liberty }}); one (rise, fall) pair per a/b/cin -> s/cout arc.
// SDF: {{ name }}.icarus.sdf names these scalars (a\[3\]); {{ name }}.sdf the bus bits (a[3]).
`timescale {{ timescale }}/1fs
module {{ name }} (.a({ {{- bits('a')|join(', ') -}} }), .b({ {{- bits('b')|join(', ') -}} }), .cin(cin),
    .s({ {{- bits('s')|join(', ') -}} }), .cout(cout));
    input {{ bits('a')|join(', ') }};
    input {{ bits('b')|join(', ') }};
    input cin;
    output {{ bits('s')|join(', ') }};
    output cout;

    assign { cout, {{ bits('s')|join(', ') }} } = { {{- bits('a')|join(', ') -}} } + { {{- bits('b')|join(', ') -}} } + cin;

    specify
{% for p in paths %}
        ({{ esc(p.src) }} => {{ esc(p.dst) }}) = ({{ p.rise }}, {{ p.fall }});
{% endfor %}
    endspecify
endmodule
