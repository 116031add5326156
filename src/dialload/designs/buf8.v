// Eight buffers, written for dial-load's Yosys check of a library whose only logic is a
// buffer (e.g. BUFx4f alone, the wire check's library): Yosys' insbuf puts the cell on
// each wire.
module buf8 (
  input  [7:0] x,
  output [7:0] y
);
  assign y = x;
endmodule
