# islquad_ctrl timing

current_design islquad_ctrl

# SCLK at most 50 MHz, 50% duty
set period 20.0
create_clock -name sclk -period $period [get_ports SCLK]
set_clock_uncertainty -setup 0.2 [get_clocks sclk]
set_clock_uncertainty -hold 0.05 [get_clocks sclk]

# A master on the same chip moves SDI, CSB and RESETN on SCLK's falling edge, as an SPI mode 0
# master does, and samples SDO on the rising edge. It takes up to a third of the period on
# either side, and its own clock to output time is taken as zero for hold.
set budget [expr {$period / 3.0}]
set inputs [get_ports {RESETN CSB SDI}]
set outputs [get_ports {SDO EN TI[*] TQ[*]}]
set_input_delay -clock sclk -clock_fall -max $budget $inputs
set_input_delay -clock sclk -clock_fall -min 0.0 $inputs
set_output_delay -clock sclk -max $budget $outputs
set_output_delay -clock sclk -min 0.0 $outputs

# Drivers and loads of the chip's own logic
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Derates of the sign-off timing
set_timing_derate -early 0.95
set_timing_derate -late 1.05
