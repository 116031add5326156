// Eight inverters, written for dial-load's Yosys check of a library whose cells build NOT
// and no two-input gate (e.g. INVx1 alone).
module not8 (
  input  [7:0] x,
  output [7:0] y
);
  assign y = ~x;
endmodule
