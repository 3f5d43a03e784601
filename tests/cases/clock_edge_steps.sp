clock edge steps: the first transient step after each edge of a PULSE clock
* A kit-free copy of the benches' clock: 50 ohm into 50 fF, 200 ps edges. The error
* control is switched off (trtol) so that every step ngspice proposes is accepted and
* shows in the output. tests/test_clock_steps.py fills in PERIOD, RISE, EDGES and TMAX.
VCLK clks 0 PULSE(0 1.2 PERIOD RISE RISE {PERIOD/2 - RISE} PERIOD)
RCLK clks clk 50
CCLK clk 0 50f
.options reltol=1e-3 method=gear trtol=1e9
.tran 1n {(EDGES + 1)*PERIOD} 0 TMAX
.control
run
wrdata steps.txt v(clk)
.endc
.end
