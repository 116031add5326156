# dial-load signoff: an ORFS design config written for one run (never edit $FLOW_HOME).
# The design's own config is read first; then only our library is offered to the flow.
# `override` keeps the platform config's `LIB_FILES +=` (the shipped libraries) out.
# Filled in: @DESIGN_CONFIG@ @VT@ @FLOW_CORNER@ @LIB@ @BUF@ @ADDER_MAP@
export ASAP7_USE_VT = @VT@
export CORNER = @FLOW_CORNER@
include @DESIGN_CONFIG@
override export LIB_FILES = @LIB@
# every cell of the library may be used (the platform's list bars *xp* cells, i.e. ours)
override export DONT_USE_CELLS = dialload_none
override export MIN_BUF_CELL_AND_PORTS = @BUF@ A Y
override export HOLD_BUF_CELL = @BUF@
override export ABC_DRIVER_CELL = @BUF@
override export CTS_BUF_LIST = @BUF@
override export ADDER_MAP_FILE = @ADDER_MAP@
