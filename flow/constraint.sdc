current_design dcmr

set clk_period 81.38             ;# wide mode, 12.288 MHz; the narrow mode has four times every window
set clkgen_delay 3.27            ;# clkgen, CLK edge to strobe and phase 1, slow_cold
set decision 5.5                 ;# comparator decision and SR latch
set dac_driver 1.5               ;# DAC gate budget ahead of phase 2

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]

# DERATE
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# LATCH INPUTS
# Hold takes the latches as moving 0.1 ns after CLK, earlier than clkgen's strobe at any corner.
set latches [get_ports {flash_p[*] flash_n[*]}]
set_input_delay -clock clk -max [expr {$clkgen_delay + $decision}] $latches
set_input_delay -clock clk -min 0.1 $latches
set_driving_cell -lib_cell sg13g2_nor2_1 -pin Y $latches

# DAC THERMOMETER
# The code must reach the DAC gates a driver's budget before clkgen opens phase 2 after the
# falling edge that launched it. Its check counts from the next falling edge, a period later.
# Phase 2 opens 3.43 ns after the falling edge at slow_cold, so the rising edge's 3.27 ns serves.
set therm [get_ports {dac_therm[*]}]
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - ($clkgen_delay - $dac_driver)}] $therm
set_output_delay -clock clk -clock_fall -min 0 $therm
set_load 0.02 $therm

# CODE OUTPUT
# DOUT is read at the falling edge after the rising edge that launches it.
set_output_delay -clock clk -clock_fall -max 0 [get_ports {dout[*]}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {dout[*]}]
set_load 0.02 [get_ports {dout[*]}]

# RESET
# RST_N is released at no fixed phase of CLK and meets no synchroniser here, so a recovery
# time against CLK can't be held by the layout. The reset tree keeps a bound instead, with no
# removal check.
set_max_delay 10 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
