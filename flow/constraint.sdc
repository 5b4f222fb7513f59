# ---------------------------------------------------------------------------
# constraint.sdc  okapi_logic clocks, ports and crossings
# ---------------------------------------------------------------------------
current_design okapi_logic

set ref_period 8.0
set rx_period  5.0

# ===========================================================================
# Clocks
# ===========================================================================
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# rx_clk is the VCO divided by four, 125 MHz at lock. It is timed at 200 MHz,
# the top of the VCO range at vc_mid, because the band search counts it there.
create_clock -name rx_clk -period $rx_period [get_ports rx_clk]

# 5 % on every cell and net delay, clock and data alike
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ===========================================================================
# Drive and load
# ===========================================================================
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ===========================================================================
# Register bus, reset and controls
# ===========================================================================
# The bus master and the reset release are ref_clk registers outside the
# block, and every output comes from ref_clk registers. Each side of the
# boundary takes 30 % of the period.
set io_budget [expr {0.3 * $ref_period}]
set ref_inputs [get_ports {rst_n reg_write reg_addr[*] reg_wdata[*]}]

set_input_delay  -clock ref_clk -max $io_budget $ref_inputs
set_input_delay  -clock ref_clk -min 0.0        $ref_inputs
set_output_delay -clock ref_clk -max $io_budget [all_outputs]
set_output_delay -clock ref_clk -min 0.0        [all_outputs]

# ===========================================================================
# Demux bus
# ===========================================================================
# The demux changes rx_data a quarter period after every rx_clk edge (2 ns at
# lock). 0.5 ns either side covers the demux's clock-to-out against div4's.
set rx_quarter [expr {0.25 * $rx_period}]
set rx_data    [get_ports {rx_data[*]}]

set_input_delay -clock rx_clk -max [expr {$rx_quarter + 0.5}] $rx_data
set_input_delay -clock rx_clk -min [expr {$rx_quarter - 0.5}] $rx_data
set_input_delay -clock rx_clk -clock_fall -add_delay -max [expr {$rx_quarter + 0.5}] $rx_data
set_input_delay -clock rx_clk -clock_fall -add_delay -min [expr {$rx_quarter - 0.5}] $rx_data

# ===========================================================================
# Crossings
# ===========================================================================
# ref_clk and rx_clk are unrelated. Every path between them ends in a two-flop
# synchroniser, a Gray count or data bundled with a synchronised toggle, or
# starts at the rate register, which is static while rx_clk runs. Each keeps a
# bound of the shorter period and is exempt from the hold check.
set_max_delay $rx_period -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks rx_clk]
set_max_delay $rx_period -ignore_clock_latency -from [get_clocks rx_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks rx_clk]
set_false_path -hold -from [get_clocks rx_clk] -to [get_clocks ref_clk]
