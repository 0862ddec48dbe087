# bdc_ctrl constraints, 1.1 MHz
set clk_period 909.0
create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# port electricals
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# comparator decision
# cmp comes from the comparator's SR latch, which only changes while cmp_clk is high, that is
# in the low half of clk. The decision gets 80 % of that half before the rising edge samples it.
set_input_delay -clock clk -clock_fall -max [expr {0.4 * $clk_period}] [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# host and reset inputs
set host_inputs [get_ports {rst_n pd cal msel[*] b_os[*]}]
# These are asynchronous to clk. PD and RST_N pass a two-stage synchroniser, and the host holds
# the settings steady while a conversion runs. We bound their delay to a tenth of the period and
# drop the hold check.
set_max_delay [expr {0.1 * $clk_period}] -ignore_clock_latency -from $host_inputs
set_false_path -hold -from $host_inputs

# analog controls
# Every control is registered, and the analog side has no clock. We ask each one to settle in
# the first fifth of its cycle.
set controls [get_ports {data[*] done bias_en pre share ota_en trig purge zrst conn cal_sw sel[*] m[*] bits[*]}]
set_output_delay -clock clk -max [expr {0.8 * $clk_period}] $controls
set_output_delay -clock clk -min 0 $controls

# comparator clock
# cmp_clk is clk's low half gated by a register, and the comparator's clock rather than data.
# The enable changes at the rising edge and must settle well before the falling edge, where a
# late change would pass as a glitch.
set_max_delay [expr {0.4 * $clk_period}] -to [get_ports cmp_clk]
