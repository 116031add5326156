// 8-bit Kogge-Stone parallel-prefix adder, written for dial-load's Yosys check.
// Bit cells: g = a & b, p = a ^ b; the prefix network combines (g, p) pairs with
// the dot operator G = g_hi | (p_hi & g_lo), P = p_hi & p_lo at distances 1, 2, 4;
// sums are p ^ carry-in. The kind of adder the reference thesis builds from
// full adders, XOR/XNOR and AOI/OAI dot cells.
module ks_adder8 (
  input  [7:0] a,
  input  [7:0] b,
  input        cin,
  output [7:0] sum,
  output       cout
);
  wire [7:0] g0 = a & b;
  wire [7:0] p0 = a ^ b;

  // bit 0 absorbs cin, so every later level is the plain Kogge-Stone dot
  wire [7:0] gk = {g0[7:1], g0[0] | (p0[0] & cin)};
  wire [7:0] pk = {p0[7:1], 1'b0};

  // level 1: distance 1
  wire [7:0] g1, p1;
  assign g1[0] = gk[0];
  assign p1[0] = pk[0];
  genvar i;
  generate
    for (i = 1; i < 8; i = i + 1) begin : l1
      assign g1[i] = gk[i] | (pk[i] & gk[i-1]);
      assign p1[i] = pk[i] & pk[i-1];
    end
  endgenerate

  // level 2: distance 2
  wire [7:0] g2, p2;
  generate
    for (i = 0; i < 8; i = i + 1) begin : l2
      if (i < 2) begin : pass
        assign g2[i] = g1[i];
        assign p2[i] = p1[i];
      end else begin : dot
        assign g2[i] = g1[i] | (p1[i] & g1[i-2]);
        assign p2[i] = p1[i] & p1[i-2];
      end
    end
  endgenerate

  // level 3: distance 4
  wire [7:0] g3;
  generate
    for (i = 0; i < 8; i = i + 1) begin : l3
      if (i < 4) begin : pass
        assign g3[i] = g2[i];
      end else begin : dot
        assign g3[i] = g2[i] | (p2[i] & g2[i-4]);
      end
    end
  endgenerate

  // carries into each bit, then the sums
  wire [8:0] c = {g3, cin};
  assign sum  = p0 ^ c[7:0];
  assign cout = c[8];
endmodule
