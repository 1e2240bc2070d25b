# ORFS design configuration of por_seq on sky130hd, read by flow/run.sh through
# DESIGN_CONFIG. NG_ROOT (the project's root) is set by flow/run.sh.
export DESIGN_NAME     = por_seq
export DESIGN_NICKNAME = por_seq
export PLATFORM        = sky130hd

# SystemVerilog through Yosys's built-in slang front end; product defaults of the RTL
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(NG_ROOT)/rtl/por_seq.sv
export SDC_FILE           = $(NG_ROOT)/flow/por_seq.sdc
# SDC_FILE is unset once the flow runs; the post-CTS hook reads the SDC under this name
export NG_SDC             = $(NG_ROOT)/flow/por_seq.sdc

# Repair both corners, not the platform's typical one alone: the core rail is 1.8 V +/-10%;
# slow = ss, 1.60 V, 100 C (the kit's slow view nearest 1.62 V; it has no 125 C view),
# fast = ff, 1.95 V, -40 C (nearest 1.98 V)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold repaired with margin beyond the SDC's uncertainty, so the routed result keeps
# positive hold slack at the fast corner after extraction
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# Timing repair after the tree runs in the post-CTS hook, with the SDC read again once the
# tree is built, so that repair times the propagated clock
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(NG_ROOT)/flow/post_cts.tcl

# conb_1 next to some cells breaks npc.2: pad it before each legalisation
export PRE_DETAIL_PLACE_TCL              = $(NG_ROOT)/flow/pad_conb.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL  = $(NG_ROOT)/flow/pad_conb.tcl
export PRE_CTS_TCL                       = $(NG_ROOT)/flow/pad_conb.tcl
export PRE_GLOBAL_ROUTE_TCL              = $(NG_ROOT)/flow/pad_conb.tcl

# About 50 flops and 100 gates: a small core at 40% use, room for the 13 pins
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.60

# Short run: no equivalence check, no images
export EQUIVALENCE_CHECK = 0
