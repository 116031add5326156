# dial-load: the FAx1 chains' side inputs (fax1_chains.v), held so that each stage takes one
# conditional arc (OpenSTA disables the when-arcs these constants make false).
set_case_analysis 1 [get_ports one]
set_case_analysis 0 [get_ports zero]
