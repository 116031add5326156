"""Models built from measurements: logic and arcs, NLDM tables, drive lines, wire loads."""
