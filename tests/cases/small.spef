*SPEF "IEEE 1481-1998"
*DESIGN "small"
*DATE "not recorded"
*VENDOR "dial-load"
*PROGRAM "dial-load wire"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 n_in
*2 n_o1
*3 n_o2
*4 M2_L10_BUFx4f_f2_tree
*5 n_drv
*6 n_r1
*7 n_r2

*PORTS
*1 I
*2 O
*3 O

*D_NET *4 3

*CONN
*I *5:Y O *D BUFx4f_ASAP7_75t_R
*I *6:A I *D INVx1_ASAP7_75t_R
*I *7:A I *D INVx1_ASAP7_75t_R

*CAP
1 *4:1 0.25
2 *4:2 0.5
3 *4:3 0.75
4 *4:4 0.5
5 *4:5 0.25
6 *4:6 0.5
7 *4:7 0.25

*RES
1 *5:Y *4:1 10
2 *4:1 *4:2 125
3 *4:2 *4:3 125
4 *4:3 *4:4 125
5 *4:4 *4:5 125
6 *4:3 *4:6 125
7 *4:6 *4:7 125
8 *4:5 *6:A 10
9 *4:7 *7:A 10
*END
