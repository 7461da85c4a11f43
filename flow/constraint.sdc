current_design tidal_logic

# clocks at their fastest rates
create_clock -name clk_div -period 16 [get_ports clk_div]
create_clock -name pclk -period 10 [get_ports pclk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register block
set apb_inputs [get_ports {psel penable pwrite paddr* pwdata*}]
set apb_outputs [get_ports {prdata* pready pslverr irq}]
set_input_delay 3 -clock pclk $apb_inputs
set_output_delay 3 -clock pclk $apb_outputs

# loop outputs toward the bias dac, detector and bench
set loop_outputs [get_ports {code* band* swap trim* lock gain_fine loss_of_lock trim_done
                             search_failed trim_limit phase_update trim_update applied_dec running}]
set loop_inputs [get_ports {rst_n dec pattern* test_start test_code* test_band* test_trim*}]
set_input_delay 4 -clock clk_div $loop_inputs
set_output_delay 4 -clock clk_div $loop_outputs

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [concat $apb_inputs $loop_inputs]
set_load 0.01 [all_outputs]

# asynchronous inputs, each retimed by two flops
set decision_meta [get_cells {sequencer.decision_sync.dec_meta* sequencer.decision_sync.pattern_meta*}]
set_false_path -from [get_ports {dec pattern*}] -to $decision_meta
set_false_path -from [get_ports rst_n] -to [get_cells {pclk_reset.* base_reset.* core_reset.*}]

# synchronizer first stages
set_false_path -from [get_clocks pclk] -to [get_cells {to_div.meta* ack_to_div.meta*}]
set_false_path -from [get_clocks clk_div] -to [get_cells {to_pclk.meta* ref_monitor.beat_sync_flops.meta*}]

# the reference monitor's hold asserts the core reset asynchronously
set_false_path -from [get_clocks pclk] -to [get_cells {core_reset.*}]

# The preset registers are held while a start crosses to_div, and the snapshot while its request
# crosses to_pclk, so each bus needs only to settle within one period of its capturing clock.
set_max_delay 16 -ignore_clock_latency -from [get_cells {apb_regs.preset_*}] -to [get_clocks clk_div]
set_max_delay 10 -ignore_clock_latency -from [get_cells {snapshot_div*}] -to [get_clocks pclk]
