# ===========================================================================
# flow/constraint.sdc: timing of pll_ctrl, in ps and fF
# ===========================================================================
current_design pll_ctrl

# Reference clock, 500 MHz
set ref_period 2000
create_clock -name ref -period $ref_period [get_ports clk]

# fdiv: ring at most 14.62 GHz over 8 (547 ps), 1.3 % margin
set fdiv_period 540
create_clock -name fdiv -period $fdiv_period [get_ports fdiv]

# Domains meet only through synchronisers
set_clock_groups -asynchronous -group [get_clocks ref] -group [get_clocks fdiv]

# Bus, reset: synchronous to ref
set bus_in [get_ports {rst_n reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay [expr 0.2 * $ref_period] -clock ref $bus_in

# inwin: pll_lockwin's flop after ref's rise, 14.9-41.4 ps over the corners (bench lockwin,
# docs/notes/182), with about 10 ps of margin each way; pll_lockdet samples it on the fall
set_input_delay -max 50 -clock ref [get_ports inwin]
set_input_delay -min 10 -clock ref [get_ports inwin]
set_output_delay [expr 0.2 * $ref_period] -clock ref [all_outputs]

# Wake enables, in ps after their launching edge at the clock pin (docs/notes/187): each ps of
# ring_en's adds to the wake offset; pump_en, launched on the fall, frees the detector long before
# the next rise, when the first compare comes
set ring_en_max 320
set pump_en_max 500
set_output_delay -max [expr $ref_period - $ring_en_max] -clock ref [get_ports ring_en]
set_output_delay -max [expr $ref_period / 2 - $pump_en_max] -clock ref [get_ports pump_en]

# standby: two-flop synchronised
set_false_path -from [get_ports standby]

# Port loads and drive
set_load 2.0 [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]

# On-chip variation, 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
