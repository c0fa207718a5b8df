// Icarus testbench for macro {{ cell }} (written by EVADE tests).
// function: every (a, b, cin) against the kit gate-level netlist {{ ref }};
// timing: each step sets a sensitising vector, waits, toggles one input at a known time
// and prints every output change time.
`timescale {{ timescale }}/1fs
module {{ design }}_tb;
    reg [{{ width - 1 }}:0] a, b;
    reg cin;
    wire [{{ width - 1 }}:0] s;
    wire cout;
    {{ cell }} {{ instance }} (.a(a), .b(b), .cin(cin), .s(s), .cout(cout));
{% if mode == "function" %}
    wire [{{ width - 1 }}:0] s_ref;
    wire cout_ref;
    {{ ref }} ref (.a(a), .b(b), .cin(cin), .s(s_ref), .cout(cout_ref));
    integer k, bad;
    initial begin
        bad = 0;
        for (k = 0; k < {{ 2 ** (2 * width + 1) }}; k = k + 1) begin
            {cin, b, a} = k;
            #{{ settle }};
            if ({cout, s} !== {cout_ref, s_ref}) begin
                bad = bad + 1;
                if (bad < 10) $display("MISMATCH a=%0d b=%0d cin=%0d got %0d ref %0d", a, b, cin, {cout, s}, {cout_ref, s_ref});
            end
        end
        $display("CHECKED %0d BAD %0d", k, bad);
        $finish;
    end
{% else %}
    initial $sdf_annotate("{{ sdf }}", {{ design }}_tb);
{% for o in outputs %}
    always @({{ o }}) $display("CHG {{ o }} %b %.6f", {{ o }}, $realtime);
{% endfor %}
    initial begin
{% for st in steps %}
        a = {{ width }}'d{{ st.a }}; b = {{ width }}'d{{ st.b }}; cin = 1'b{{ st.cin }};
        #{{ settle }} $display("STEP {{ 2 * st.n }} %.6f", $realtime);
        {{ st.pin }} = ~{{ st.pin }};
        #{{ settle }} $display("STEP {{ 2 * st.n + 1 }} %.6f", $realtime);
        {{ st.pin }} = ~{{ st.pin }};
        #{{ settle }};
{% endfor %}
        $finish;
    end
{% endif %}
endmodule
