clock edge steps: the first transient step after each edge of the benches' PWL clock
* As clock_edge_steps.sp, with the clock of benches/clock.inc in place of the PULSE source.
* tests/test_clock_steps.py fills in PERIOD, CLOCK, EDGES and TMAX.
.param vdd=1.2 clock_period=PERIOD clock_start=PERIOD
.include CLOCK
RCLK clks clk 50
CCLK clk 0 50f
.options reltol=1e-3 method=gear trtol=1e9
.tran 1n {(EDGES + 1)*PERIOD} 0 TMAX
.control
run
wrdata steps.txt v(clk)
.endc
.end
