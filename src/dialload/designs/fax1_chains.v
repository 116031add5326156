// dial-load: chains through FAx1 for the multi-output path check (issue 15). Written for
// the R flavour; other flavours rename the cell (designs.fax1_chains). Each chain is three
// FAx1 stages from its own input port to its own output port; side inputs come from the
// ports `one` and `zero`, held by set_case_analysis (fax1_chains.sdc), so each stage takes
// exactly one conditional arc:
//   sum chains   A -> SN (SN feeds the next stage's A), states B1CI0, B0CI1, B1CI0: the SN
//                arcs whose input toggle also switches CON (the ones that depend on CON's load)
//   carry chains CI -> CON (CON feeds the next stage's CI, as a ripple-carry adder),
//                states A1B0, A0B1, A1B0
// and the other output of every stage is, per chain:
//   *_open  unconnected (ORFS gcd's ripple-carry FAs leave SN so)
//   *_gate  one gate: an FAx1 input (CI for CON, A for SN) of a cell whose outputs are open
//   *_cap   an output port (a capacitor: set_load)
module fax1_chains (one, zero,
                    s_open, s_gate, s_cap, c_open, c_gate, c_cap,
                    y_s_open, y_s_gate, y_s_cap, y_c_open, y_c_gate, y_c_cap,
                    k_s_cap1, k_s_cap2, k_s_cap3, k_c_cap1, k_c_cap2, k_c_cap3);
  input one, zero, s_open, s_gate, s_cap, c_open, c_gate, c_cap;
  output y_s_open, y_s_gate, y_s_cap, y_c_open, y_c_gate, y_c_cap;
  output k_s_cap1, k_s_cap2, k_s_cap3, k_c_cap1, k_c_cap2, k_c_cap3;
  wire so1, so2, sg1, sg2, sc1, sc2, co1, co2, cg1, cg2, cc1, cc2;
  wire gs1, gs2, gs3, gc1, gc2, gc3;

  // sum chain, CON open
  FAx1_ASAP7_75t_R so_1 (.A(s_open), .B(one),  .CI(zero), .SN(so1));
  FAx1_ASAP7_75t_R so_2 (.A(so1),    .B(zero), .CI(one),  .SN(so2));
  FAx1_ASAP7_75t_R so_3 (.A(so2),    .B(one),  .CI(zero), .SN(y_s_open));
  // sum chain, CON into one gate
  FAx1_ASAP7_75t_R sg_1 (.A(s_gate), .B(one),  .CI(zero), .SN(sg1), .CON(gs1));
  FAx1_ASAP7_75t_R sg_2 (.A(sg1),    .B(zero), .CI(one),  .SN(sg2), .CON(gs2));
  FAx1_ASAP7_75t_R sg_3 (.A(sg2),    .B(one),  .CI(zero), .SN(y_s_gate), .CON(gs3));
  FAx1_ASAP7_75t_R gsl_1 (.A(zero), .B(one), .CI(gs1));
  FAx1_ASAP7_75t_R gsl_2 (.A(zero), .B(one), .CI(gs2));
  FAx1_ASAP7_75t_R gsl_3 (.A(zero), .B(one), .CI(gs3));
  // sum chain, CON into a capacitor (output port)
  FAx1_ASAP7_75t_R sc_1 (.A(s_cap), .B(one),  .CI(zero), .SN(sc1), .CON(k_s_cap1));
  FAx1_ASAP7_75t_R sc_2 (.A(sc1),   .B(zero), .CI(one),  .SN(sc2), .CON(k_s_cap2));
  FAx1_ASAP7_75t_R sc_3 (.A(sc2),   .B(one),  .CI(zero), .SN(y_s_cap), .CON(k_s_cap3));

  // carry chain, SN open
  FAx1_ASAP7_75t_R co_1 (.A(one),  .B(zero), .CI(c_open), .CON(co1));
  FAx1_ASAP7_75t_R co_2 (.A(zero), .B(one),  .CI(co1),    .CON(co2));
  FAx1_ASAP7_75t_R co_3 (.A(one),  .B(zero), .CI(co2),    .CON(y_c_open));
  // carry chain, SN into one gate
  FAx1_ASAP7_75t_R cg_1 (.A(one),  .B(zero), .CI(c_gate), .CON(cg1), .SN(gc1));
  FAx1_ASAP7_75t_R cg_2 (.A(zero), .B(one),  .CI(cg1),    .CON(cg2), .SN(gc2));
  FAx1_ASAP7_75t_R cg_3 (.A(one),  .B(zero), .CI(cg2),    .CON(y_c_gate), .SN(gc3));
  FAx1_ASAP7_75t_R gcl_1 (.A(gc1), .B(one), .CI(zero));
  FAx1_ASAP7_75t_R gcl_2 (.A(gc2), .B(one), .CI(zero));
  FAx1_ASAP7_75t_R gcl_3 (.A(gc3), .B(one), .CI(zero));
  // carry chain, SN into a capacitor (output port)
  FAx1_ASAP7_75t_R cc_1 (.A(one),  .B(zero), .CI(c_cap), .CON(cc1), .SN(k_c_cap1));
  FAx1_ASAP7_75t_R cc_2 (.A(zero), .B(one),  .CI(cc1),   .CON(cc2), .SN(k_c_cap2));
  FAx1_ASAP7_75t_R cc_3 (.A(one),  .B(zero), .CI(cc2),   .CON(y_c_cap), .SN(k_c_cap3));
endmodule
