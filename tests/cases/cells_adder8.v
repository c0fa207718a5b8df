// 8-bit ripple adder for the Yosys `abc -liberty` mapping test of the evade cell library
module adder8 (input [7:0] a, input [7:0] b, input cin, output [7:0] s, output cout);
  assign {cout, s} = a + b + cin;
endmodule
