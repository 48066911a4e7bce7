# The sequencer through the kit's stock OpenROAD flow on sky130hd: ORFS design
# configuration, included by $(FLOW_HOME)/Makefile (flow/run.sh passes it as
# DESIGN_CONFIG). Paths count from this file's folder, so that the flow may run
# from any folder.
BIELT_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
BIELT_ROOT := $(patsubst %/,%,$(dir $(BIELT_FLOW)))
SC_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM      = sky130hd
# the form: sequencer (bielt) or sequencer_iq (bielt_iq), as flow/run.sh sets it
export DESIGN_NAME   = $(or $(BIELT_SEQUENCER_TOP),sequencer)
export VERILOG_FILES = $(BIELT_ROOT)/rtl/sequencer.sv
export SDC_FILE      = $(BIELT_FLOW)/constraint.sdc

# The RTL is SystemVerilog: Yosys' own read_verilog -sv stops at the pass rule's
# return statement (a syntax error); the slang front end built into Yosys reads it.
export SYNTH_HDL_FRONTEND = slang

# The SDC's period is in ns and sets no clk_period variable; the flow's guess from
# -period would hand ABC "20" as picoseconds. 50 MHz CLK.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# The stock flow times and repairs one corner: give it both slow kit corners and the
# fast one (the Liberty that sign-off judges), so setup is repaired at ss and hold at
# ff. The IP runs from -40 C: at ss 1.60 V the flip-flops are slower cold than hot
# (dfrtn_1's setup 0.44 ns at -40 C, 0.36 ns at 100 C), so the verdict's path binds
# at ss -40 C, but the hot corner is timed too. The synchroniser's release meets the
# clears' removal check with least room at ss -40 C too: the hold repair puts one delay
# cell between sync[1] and the clears of DONE, PASS, SIG, bits and hist (TEST_EN's
# fall reaches DONE 3.8 ns later at ss, `ten` 2.7 ns). Synthesis still maps against
# the platform's typical LIB_FILES.
export CORNERS             = slow_hot slow_cold fast
export SLOW_HOT_LIB_FILES  = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export SLOW_COLD_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES      = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold repaired to 100 ps past zero: the flow's own figure (both corners in one
# session) and a one-corner session on the routed layout differ by a few tens of ps.
export HOLD_SLACK_MARGIN = 0.1

# Port budgets count from the built tree's mean arrival: the tree's own repair is
# skipped, and post_cts.tcl reads the SDC again once the tree exists, then repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(BIELT_FLOW)/post_cts.tcl
# SDC_FILE is unset by the clock tree stage; the SDC reaches post_cts.tcl (and
# corners.tcl) by this name.
export BIELT_SEQUENCER_SDC    = $(BIELT_FLOW)/constraint.sdc

# The single form: 31 flip-flops and some 70 gates, 1,350 um2 as synthesised: 30% of
# the core gives a square die of 71 um, wide enough for two met4/met5 straps of the
# kit's grid (27 um pitch) and the 15 pins on its edges, and room for port buffers, the
# clock tree and taps (38% once they are in) with no congestion on met1 to met5. The
# pair's form, 45 flip-flops and 22 pins, grows its die by the same share.
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
# The port buffers: the flow's own pick is clkdlybuf4s15_1, a delay cell that spends
# 0.36 ns (ss) of the verdict's 1.5 ns; buf_2 is the kit buffer the analog top uses.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Spread a little below the platform's 0.60: the few cells place in one step and
# the router meets no congestion.
export PLACE_DENSITY = 0.50
