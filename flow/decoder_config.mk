# =============================================================================================
# decoder_config.mk: ORFS design configuration of the decoder
# =============================================================================================

# Read by the stock ORFS Makefile from flow/decoder_flow.sh, which exports DECODER_ROOT and
# DECODER_BUILD.

export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = txdac_decoder_buffered
export DESIGN_NICKNAME = txdac_decoder

# ---------------------------------------------------------------------------------------------
# Sources and constraints
# ---------------------------------------------------------------------------------------------

# the synthesis view of flow/decoder_synth.sh: the decoder and one sg13g2_buf_2 on each sel
export VERILOG_FILES        = $(DECODER_ROOT)/rtl/txdac_decoder.sv $(DECODER_BUILD)/src/txdac_decoder_buffered.sv
export VERILOG_INCLUDE_DIRS = $(DECODER_ROOT)/rtl
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(DECODER_ROOT)/flow/decoder.sdc
export ABC_CLOCK_PERIOD_IN_PS = 2000

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---------------------------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------------------------

# Core as the converter's floorplan sizes the decoder (txdac/floorplan.py): 148.3 um, the
# latch row's width, by the rows that hold Yosys's cell area at 70 % (5,646 um2, 15 rows)
export DIE_AREA  = 0 0 150.24 59.22
export CORE_AREA = 0.96 1.26 149.28 57.96
export PDN_TCL   = $(DECODER_ROOT)/flow/decoder_pdn.tcl
export IO_CONSTRAINTS = $(DECODER_BUILD)/src/pins.tcl

# The platform's tracks miss the cell grid (0.48 um sites, 0.42 um rows).
export MAKE_TRACKS   = $(DECODER_ROOT)/flow/decoder_tracks.tcl
export FASTROUTE_TCL = $(DECODER_ROOT)/flow/decoder_fastroute.tcl

# ---------------------------------------------------------------------------------------------
# Placement, clock tree and repair
# ---------------------------------------------------------------------------------------------

export PLACE_DENSITY = 0.75

# sel keeps its synthesised buffers, so only the inputs get port buffers
export BUFFER_PORTS_ARGS  = -inputs
export POST_PDN_TCL       = $(DECODER_ROOT)/flow/decoder_keep.tcl

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export PRE_CTS_TCL      = $(DECODER_ROOT)/flow/decoder_cts.tcl

# Repair aims past zero: sign-off's extraction differs from the flow's by a few tens of ps.
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# ---------------------------------------------------------------------------------------------
# Route and finish
# ---------------------------------------------------------------------------------------------

# decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# each corner's worst setup and hold path, for txdac/flowreport.py
export POST_FINAL_REPORT_TCL = $(DECODER_ROOT)/flow/decoder_corners.tcl
