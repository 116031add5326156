// dial-load signoff: yosys's $fa cells onto @FA@ alone (the platform's map also uses
// HAxp5 where an input is constant; our library has no half adder). SN and CON are the
// inverted sum and carry, as in the platform's map.
// Filled in: @FA@
(* techmap_celltype = "$fa" *)
module _tech_fa (A, B, C, X, Y);
  parameter WIDTH = 1;
  (* force_downto *)
  input [WIDTH-1 : 0] A, B, C;
  (* force_downto *)
  output [WIDTH-1 : 0] X, Y;
  wire [WIDTH-1 : 0] NX, NY;
  genvar i;
  generate for (i = 0; i < WIDTH; i = i + 1) begin
    @FA@ fulladder (.A(A[i]), .B(B[i]), .CI(C[i]), .CON(NX[i]), .SN(NY[i]));
    assign X[i] = ~NX[i];
    assign Y[i] = ~NY[i];
  end endgenerate
endmodule
