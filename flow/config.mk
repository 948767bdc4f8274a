# sinc3 decimator through the kit's stock OpenROAD flow (sky130hd); flow/dec_flow.sh sets DEC_ROOT
export DESIGN_NAME     = sinc3
export DESIGN_NICKNAME = sinc3
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(DEC_ROOT)/rtl/sinc3.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DEC_ROOT)/flow/sinc3.sdc

# Timing repaired at both ends of the supply and temperature range (1.62 to 1.98 V, -40 to 85 C)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6
