// 8-input parity, written for dial-load's Yosys check of a library whose cells build only
// XOR/XNOR and NOT (e.g. XOR2xp5 alone): linear logic, which no such library can exceed.
module parity8 (
  input  [7:0] x,
  output       y
);
  assign y = ^x;
endmodule
