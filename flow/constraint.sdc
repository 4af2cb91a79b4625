# ------------------------------------------------------------------------
# constraint.sdc   timing of the calibration logic on dclk
# ------------------------------------------------------------------------

# ---------------------------------------------------------------- clock
set period 200.0

create_clock -name dclk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks dclk]
set_clock_transition  0.15 [get_clocks dclk]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- decisions
# Odd stages and the flash decide as clk falls and even stages as it
# rises. Each SR latch settles within 10 ns of its strobe and holds for a
# period, so the earliest change is taken as 1 ns after the strobe.
set falling_inputs [get_ports {d1[*] d3[*] d5[*] d7[*] t[*]}]
set rising_inputs  [get_ports {d2[*] d4[*] d6[*] d8[*]}]

set_input_delay -clock dclk -clock_fall -max 10.0 $falling_inputs
set_input_delay -clock dclk -clock_fall -min  1.0 $falling_inputs
set_input_delay -clock dclk -max 10.0 $rising_inputs
set_input_delay -clock dclk -min  1.0 $rising_inputs

# ---------------------------------------------------------------- controls
# Reset and the two modes come from the microcontroller on dclk
set control_inputs [get_ports {rst_n swap_en cal_en}]

set_input_delay -clock dclk -max [expr {0.2 * $period}] $control_inputs
set_input_delay -clock dclk -min 0.0 $control_inputs

# ---------------------------------------------------------------- swap bits
# N1 leaves on the rising edge and must be steady before stage 1 holds,
# which starts as clk falls. N2 is the same a half period later.
set_output_delay -clock dclk -clock_fall -max 10.0 [get_ports n1]
set_output_delay -clock dclk -clock_fall -min  0.0 [get_ports n1]
set_output_delay -clock dclk -max 10.0 [get_ports n2]
set_output_delay -clock dclk -min  0.0 [get_ports n2]

# ---------------------------------------------------------------- results
set result_outputs [get_ports {dout[*] dc1[*] dc2[*] valid}]

set_output_delay -clock dclk -max [expr {0.2 * $period}] $result_outputs
set_output_delay -clock dclk -min 0.0 $result_outputs

# ---------------------------------------------------------------- pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
