# ----------------------------------------------------------------------
# config.mk  stock flow settings for the sequencer
# ----------------------------------------------------------------------
export DESIGN_NAME     = fritone_seq
export DESIGN_NICKNAME = fritone_seq
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(FRITONE_ROOT)/rtl/fritone_seq.sv
export SDC_FILE        = $(FRITONE_ROOT)/flow/constraint.sdc

# Corners
# The stock flow repairs one corner unless both are given. The kit has no
# Liberty at 0 or 70 C, and at 1.60 V its slow cells are slower at -40 C than at
# 100 C, so both corners are taken at -40 C.
SKY130HD_LIB          := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA        = 0 0 50 50
export CORE_AREA       = 5.52 5.44 44.62 43.52
export PLACE_DENSITY   = 0.30

# Repair
# Hold is repaired with a margin, because the flow's own last slack can differ
# from that of the per-corner timing by some tens of picoseconds.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0
export TNS_END_PERCENT    = 100

# conb_1 beside some cells breaks npc.2, so every legalisation pads each cell by a site.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Antennas
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5
