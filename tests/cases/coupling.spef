*SPEF "ieee 1481-1999"
*DESIGN "couple"
*DATE "not recorded"
*VENDOR "dial-load"
*PROGRAM "dial-load test case"
*VERSION "1"
// A test case of two nets, round values (not an extraction), read by
// tests/test_signoff_flow.py::test_spef_coupling_and_escaped_names: net a\.b\[0\] (escaped
// name), 3 fF: ground capacitors 0.5, 1, 0.5 fF and coupling capacitors 0.8 fF to n2 and
// 0.2 fF to u3:A, written in either order on the line; net n2 from port in, 1.8 fF.
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 a\.b\[0\]
*2 n2
*3 u1
*4 u2
*5 u3

*PORTS
in I

*D_NET *1 0.003
*CONN
*I *3:Y O *D INVx1_ASAP7_75t_R
*I *4:A I *D INVx1_ASAP7_75t_R
*CAP
1 *3:Y 0.0005
2 *1:1 0.001
3 *4:A 0.0005
4 *1:1 *2:1 0.0008
5 *5:A *1:1 0.0002
*RES
1 *3:Y *1:1 20.5
2 *1:1 *4:A 0
*END

*D_NET *2 0.0018
*CONN
*P in I
*I *5:A I *D INVx1_ASAP7_75t_R
*CAP
1 *2:1 0.001
2 *2:1 *1:1 0.0008
*RES
1 in *2:1 10
2 *2:1 *5:A 5
*END
