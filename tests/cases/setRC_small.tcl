# dial-load test case: a layer RC file in setRC.tcl syntax, round values per um in Liberty
# units (kohm and fF), not the kit's; M1's capacitance is a placeholder, as in the ASAP7 file.
# Read by tests/test_wire.py (parse_set_rc, units, the ladders and the golden small.spef).
set_layer_rc -layer M1 -resistance 1.0E-01 -capacitance 1e-10
set_layer_rc -layer M2 -resistance 5.0E-02 -capacitance 2.0E-01
set_layer_rc -layer M3 -resistance 4.0E-02 -capacitance 1.5E-01
set_layer_rc -layer M4 -resistance 2.0E-02 -capacitance 2.0E-01
set_wire_rc -signal -resistance 3.0E-02 -capacitance 1.7E-01
set_wire_rc -clock -resistance 5.0E-02 -capacitance 1.4E-01

set_layer_rc -via V1 -resistance 1.0E-02
set_layer_rc -via V2 -resistance 2.0E-02
set_layer_rc -via V3 -resistance 3.0E-02
