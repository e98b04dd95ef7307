# ==============================================================================
#  constraint.sdc    3.2 MHz clock of the wake-up sequencer
# ==============================================================================

set period 312.5

create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks CLK]

# ------------------------------------------------------------------------------
#  Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
#  Ports
# ------------------------------------------------------------------------------

# EN is asynchronous to CLK. It is timed as if launched by CLK, a fifth of a
# period after the edge, so that its paths into the enable gate's latch and
# into the clears of the count stay bounded.
set_input_delay  [expr {0.2*$period}] -clock CLK [get_ports EN]
set_output_delay [expr {0.2*$period}] -clock CLK \
    [get_ports {PD PD_B RST RST_B CLAMP SUMRST SUMRST_B DVALID}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]
