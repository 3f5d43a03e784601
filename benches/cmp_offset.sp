comparator offset, decision time and current on the middle reference tap

* The input is set by parameters, so each step of the control block reuses
* this netlist after alterparam. The control block repeats the timing. The
* clock keeps a breakpoint at every edge (clock.inc), and the 2 ns step limit
* matches the whole-modulator benches (design failure notes).
.param tclk=62.5n tdel=20n hold=2
.param center=0 span=48m cycles=16 overdrive=0

* supplies, the comparator on its own source for its current
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}

* clock source and driver cell
.param clock_period={tclk} clock_start={tdel-0.1n}
.include clock.inc
RCLK clks clkd 50
XCKD clk clkd vdd 0 sg13g2_buf_4

* Differential input at 0.30 V common mode, a ramp over the cycles from
* center-span/2 to center+span/2 after a hold, plus an overdrive that alternates
* sign every cycle, changing at the falling clock edges.
VCM cm 0 0.3
VRP rp cm PWL(0 {(center-span/2)/2} {hold*tclk} {(center-span/2)/2} {(hold+cycles)*tclk} {(center+span/2)/2})
VRN rn cm PWL(0 {-(center-span/2)/2} {hold*tclk} {-(center-span/2)/2} {(hold+cycles)*tclk} {-(center+span/2)/2})
VSP sp rp PULSE({-overdrive/2} {overdrive/2} {tdel+tclk/2} 1n 1n {tclk-1n} {2*tclk})
VSN sn rn PULSE({overdrive/2} {-overdrive/2} {tdel+tclk/2} 1n 1n {tclk-1n} {2*tclk})

* adder node
RQP sp qp 15k
RQN sn qn 15k
CQP qp 0 100f
CQN qn 0 100f

* The ladder's middle tap as its equivalent at typical: 0.3 V behind 25k || 37.5k, with the
* tap's 54 fF MIM and 10 fF of wire. The bench then holds the comparator alone, so that the
* drawn cell's configuration simulates no block that is not drawn.
VTM tms 0 {0.6*vref}
RTM tms tm 15k
CTM tm 0 64f

* Threshold-zero comparator. The other two comparators are left out to halve the
* run time. Their kickback on the input is common mode, and the same nominal
* offset was found with them in place.
XCMP vddc 0 clk qp qn tm tm outp outn comparator

* The clocking block's load on C1 and C1B as gate-only devices. C1 meets a NOR input,
* the retiming latch's gate, three rotation gates and, through the one that conducts,
* an inverter and a latch. C1B meets the latch's other gate and a NOR input.
XLPN 0 outp 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
XLPP vdd outp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=5
XLNN 0 outn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XLNP vdd outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

.control
let tclk = 62.5e-9
let tdel = 20e-9
let hold = 2
let tstart = hold*tclk
save v(vdd) v(clk) v(outp)

* coarse ramp, 3 mV a cycle over +-24 mV
let center = 0
let span = 48e-3
let cycles = 16
tran 1n 1.2u 0 2n
let vh = v(vdd)[0]/2
let tx = -1
meas tran tx when v(outp)=$&vh rise=1 td=$&tstart
if tx > 0
  let tedge = tdel + floor((tx - tdel)/tclk)*tclk
  let vin = center - span/2 + span*(tedge - tstart)/(cycles*tclk)
  let center = vin - span/cycles/2
else
  echo "no decision change in the coarse ramp"
  quit
end

* fine ramp, 0.2 mV a cycle over +-2 mV about the coarse result
let span = 4e-3
let cycles = 20
alterparam center = $&center
alterparam span = 4m
alterparam cycles = 20
reset
tran 1n 1.45u 0 2n
let vh = v(vdd)[0]/2
let tx = -1
meas tran tx when v(outp)=$&vh rise=1 td=$&tstart
if tx > 0
  let tedge = tdel + floor((tx - tdel)/tclk)*tclk
  let vin = center - span/2 + span*(tedge - tstart)/(cycles*tclk)
  let offset_mv = (vin - span/cycles/2)*1e3
  print offset_mv
else
  echo "no decision change in the fine ramp"
  quit
end

* 1 mV either side of the offset, decisions alternating
let center = offset_mv*1e-3
alterparam center = $&center
alterparam span = 0
alterparam overdrive = 1m
reset
save v(vdd) v(clk) v(outp) i(vddc)
tran 1n 520n 0 2n
let vh = v(vdd)[0]/2
let tup = tdel + 5*tclk - 1n
let tdown = tdel + 6*tclk - 1n
meas tran trise trig v(clk) val=$&vh rise=1 td=$&tup targ v(outp) val=$&vh rise=1 td=$&tup
meas tran tfall trig v(clk) val=$&vh rise=1 td=$&tdown targ v(outp) val=$&vh fall=1 td=$&tdown
let decision_ns = trise*1e9
if tfall > trise
  let decision_ns = tfall*1e9
end
print decision_ns

* two edges into the run, six cycles, three of each decision
let tfrom = tdel + 1*tclk
let tto = tdel + 7*tclk
meas tran iavg avg i(vddc) from=$&tfrom to=$&tto
let idd_ua = -iavg*1e6
print idd_ua
.endc
.end
