"""Run ngspice and turn its output into measurements."""
