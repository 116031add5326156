// 8-input AND, written for dial-load's Yosys check of a library whose cells build AND but
// no inverter (e.g. AND2x2 alone): monotone logic, which no such library can exceed.
module and8 (
  input  [7:0] x,
  output       y
);
  assign y = &x;
endmodule
