# dial-load test case: malformed layer RC (a resistance that is not a number, line 3); read by tests/test_wire.py.
set_layer_rc -layer M2 -resistance 5.0E-02 -capacitance 2.0E-01
set_layer_rc -layer M3 -resistance four -capacitance 1.5E-01
