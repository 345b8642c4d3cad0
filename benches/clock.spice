* Hodra clock

* 256 kHz with 5 ns ramps through 1 kOhm, crossing half the supply clock_edge after each tick
.param clock_period=3.90625u clock_edge=2.5n
vclk clk_source 0 pulse(0 {vdd} 0 {2*clock_edge} {2*clock_edge} {clock_period/2 - 2*clock_edge} {clock_period})
rclk clk_source clk 1k
