# ----------------------------------------------------------------------------
# constraint.sdc    cal_sar timing constraints
# ----------------------------------------------------------------------------

# Read by the flow before the clock tree, again after it (post_cts.tcl, with
# ::clock_tree_built set to 1) and by run.sh for the final timing.

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# The 50 MHz trim clock, inverted and delayed outside. The flow reads ABC's
# target period from the line 'set clk_period', so it stays the first one
# that sets a period. Uncertainty covers the clock's jitter and the skew
# between this block's tree and the outside flip-flops.
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

# Every input, the clock too, comes from a buffer of drive 4. code, cal, done
# and at_limit each drive the input of a buffer outside and its wire, 10 fF
# at most.
# The fanout limit is Liberty's own, stated here for the clock tree too.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------

# Budgets count from the mean clock arrival at the registers: '-clock clk'
# before the tree, and a register's clock pin near the mean after it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# dec comes from the decision flip-flop on the falling edge of the 50 MHz
# clock, and this block's clock is that edge delayed by dt_sarclk. dec
# therefore settles at least 1.2 ns ahead of the block's rising edge at
# every corner (row sar_clock_margin, tb/sarclk.sp) and moves no earlier
# than 17 ns after the edge before.
set_input_delay {*}$outside -max [expr {$clk_period - 1.2}] [get_ports dec]
set_input_delay {*}$outside -min 17.0 [get_ports dec]

# code, cal, done and at_limit feed the DAC switches, the edge logic and the
# pins through buffers outside: 2 ns of the 20 ns period for those buffers
# and their wires. They are read long after they settle, so the hold budget
# is zero.
set outputs [get_ports {code[*] cal done at_limit}]
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# ----------------------------------------------------------------------------
# Asynchronous reset
# ----------------------------------------------------------------------------

# rst is asynchronous: it sets the two-flop synchroniser directly, and its
# release is retimed there, so no clock edge bounds it. Its input delay only
# starts the path; the wire to the synchroniser keeps a 2 ns bound.
set_input_delay -clock clk 0.0 [get_ports rst]

# Exception: rst to the synchroniser's set pins, bound to 2 ns of wire and
# cells whatever the clock's latency, since the release is retimed inside.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst]

# Exception: no removal check from rst, as it is released at any time.
set_false_path -hold -from [get_ports rst]
