// one instance of the macro under test (written by evade.check.prove sta_arrival)
module {{ top }}(input [{{ width - 1 }}:0] a, input [{{ width - 1 }}:0] b, input cin,
                 output [{{ width - 1 }}:0] s, output cout);
  {{ cell }} u0 (.a(a), .b(b), .cin(cin), .s(s), .cout(cout));
endmodule
