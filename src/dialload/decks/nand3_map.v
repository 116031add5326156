// dial-load techmap: Yosys NAND/NOT gates onto NAND3 with spare inputs tied high.
// Filled in: @NAND3@ (the library's NAND3 cell name)
module \$_NAND_ (input A, input B, output Y);
  @NAND3@ _TECHMAP_REPLACE_ (.A(A), .B(B), .C(1'b1), .Y(Y));
endmodule
module \$_NOT_ (input A, output Y);
  @NAND3@ _TECHMAP_REPLACE_ (.A(A), .B(1'b1), .C(1'b1), .Y(Y));
endmodule
