# A sample of a routed design for the signoff replay (made by dial-load, not taken from elsewhere)

Paths setup07, hold01, hold18 of `dial-load signoff --flow out/signoff_gcd_TT --flavour R --corner TT --out out/signoff_gcd_TT2 --build build/signoff_gcd2 --report out/signoff_gcd_TT2/signoff.md` on gcd (R, TT), cut by
`dial-load signoff-sample signoff.json --paths setup07,hold01,hold18 --out tests/cases/signoff_gcd_R_TT`:

- `sample.spef`: the D_NETs those paths' transistor-level rebuilds read, cut from the flow's
  OpenRCX SPEF as written (coupling capacitors kept): every path net, and the nets whose
  capacitance a rebuild lumps onto an output (a multi-output cell's other output, a fan-out
  receiver's output). 65 nets.
- `paths.json`: each path as OpenSTA timed it (prima, dmp_ceff_elmore, shipped), the instances on those nets, and
  what the rebuild takes from our library (receiver pin capacitances, the state under which a
  receiver follows its pin, the flop output's sense), so the replay needs no Liberty.

Made with: yosys Yosys 0.69+post (git sha1 v0.69, Release, GNU /usr/bin/c++ 14.2.0), openroad 26Q2, sta 3.1.0, ngspice-45 : Circuit level simulation program. Library: dialload_asap7_R_TT_signoff.lib (dial-load signoff: 13 cells, each from the first of these that holds it: signoff_lib_fa/dialload_asap7_R_TT.lib: dial-load: tables from ngspice (BSIM-CMG), netlist extracted, stimulus linear; header read from asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz; signoff grid: shipped load index continued be).
Flow: ORFS from $FLOW_HOME, `make -C /work/wt/signoff/build/signoff_gcd/flow/flow DESIGN_CONFIG=/work/wt/signoff/build/signoff_gcd/flow/flow/dialload/config.mk NUM_CORES=2 <stage>`.
