*SPEF "IEEE 1481-1998"
*DESIGN "wire_grid"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 n1
*2 n1_drv

*D_NET *1 1.0

*CONN
*I *2:Y O *D BUFx4f_ASAP7_75t_R

*CAP
1 *1:1 one-femto

*RES
1 *2:Y *1:1 10
*END
