* Hodra clock and integration method

* 256 kHz event clock, rising on each tick from time zero
* The clock sets no breakpoints, so every deck caps the time step at 0.5 us. d_osc can skip an edge on
* a step longer than half a period, and at a 1 us cap the common mode's settling after the CMFB phases
* put start-up 14 us early and the two-tone error at 0.22% against 0.16% at a 50 ns cap.
.param clock_period=3.90625u clock_edge=0
vclock_control clock_control 0 0
aclock clock_control clk hodra_clock
.model hodra_clock d_osc cntl_array=[-1 1] freq_array=[{1/clock_period} {1/clock_period}]
+ duty_cycle=0.5 init_phase=180

* Gear integration
* The trapezoidal rule leaves the supply current ringing from point to point after each strobe
* edge, and without the clock's breakpoints its long steps then misjudge the window's charge.
.option method=gear
