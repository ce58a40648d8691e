# Sequencer through the stock flow, sky130hd
SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_FLOW)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc

# synthesis
# The period is in ns in the SDC, and the flow would read 5000 as ps.
export ABC_CLOCK_PERIOD_IN_PS = 5000000
# area mapping, since the clock is slow
export ABC_AREA = 1

# corners
# There is no Liberty at 1.2 V, the IP's lowest supply. The slowest one near it is ss at 1.28 V and -40 C,
# so the slow corner is 80 mV above our supply and colder than our 0 C.
# ff at -40 C is faster than ff at 100 C at 1.95 V (dfxtp_1 clock to Q 0.173 ns against 0.179 ns),
# so it is the worse one for hold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(SEQUENCER_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# hold repaired to 0.1 ns beyond the derated check
export HOLD_SLACK_MARGIN = 0.1

# floorplan, about 16% utilization
# A fixed 100 um core keeps three met4 and met5 straps over the cells whatever synthesis gives.
export DIE_AREA = 0 0 120 120
export CORE_AREA = 10 10 110 110

# timing at both corners, written after the final extraction
export POST_FINAL_REPORT_TCL = $(SEQUENCER_FLOW)/corners.tcl
