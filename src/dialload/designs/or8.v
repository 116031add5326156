// 8-input OR, written for dial-load's Yosys check of a library whose cells build OR but
// neither AND nor an inverter (e.g. OR2x2 alone).
module or8 (
  input  [7:0] x,
  output       y
);
  assign y = |x;
endmodule
