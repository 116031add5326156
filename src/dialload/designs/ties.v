// A constant 1 and a constant 0, written for dial-load's Yosys check of a library of tie
// cells (TIEHIx1, TIELOx1): Yosys' hilomap puts them on the constants.
module ties (
  output hi,
  output lo
);
  assign hi = 1'b1;
  assign lo = 1'b0;
endmodule
