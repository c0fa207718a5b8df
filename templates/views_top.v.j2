// {{ design }}: one instance `{{ instance }}` of macro {{ cell }} (the SDF's INSTANCE).
module {{ design }} (a, b, cin, s, cout);
    input [{{ width - 1 }}:0] a;
    input [{{ width - 1 }}:0] b;
    input cin;
    output [{{ width - 1 }}:0] s;
    output cout;
    {{ cell }} {{ instance }} (.a(a), .b(b), .cin(cin), .s(s), .cout(cout));
endmodule
