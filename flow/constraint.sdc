# ============================================================================
# constraint.sdc    Timing constraints of the trim logic
# ============================================================================

current_design etamir_trim

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set period 50.0

create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.50 [get_clocks CLK]
set_clock_uncertainty -hold  0.10 [get_clocks CLK]

# ----------------------------------------------------------------------------
# Drive and load
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.03 [all_outputs]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# COMP arrives from the comparator latch through the AVDD to DVDD shifter
set_input_delay -clock CLK -max 15.0 [get_ports COMP]
set_input_delay -clock CLK -min  0.5 [get_ports COMP]

# PD_N release is timed against CLK by recovery and removal checks
set_input_delay -clock CLK -max 10.0 [get_ports PD_N]
set_input_delay -clock CLK -min  0.5 [get_ports PD_N]

set tester [get_ports {TRIM_START TRIM_WORD[*]}]
set_input_delay -clock CLK -max 10.0 $tester
set_input_delay -clock CLK -min  0.5 $tester

# Tester inputs are asynchronous to CLK, and TRIM_START is synchronised while TRIM_WORD is static
set_false_path -from $tester

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# the core's level shifters and array switches, and the TRIM_DONE pin
set_output_delay -clock CLK -max 10.0 [all_outputs]
set_output_delay -clock CLK -min  0.0 [all_outputs]
