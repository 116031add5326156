"""Checks: comparisons with the shipped tables, OpenSTA and Yosys reading, playback, faults."""
