cmp_thresholds: quantizer thresholds on the real adder, ladder and clock drive

* The OTA stand-in is a ramp set by parameters, so each search step reuses
* this netlist after alterparam. The control block repeats the timing. The
* clock keeps a breakpoint at every edge (clock.inc), and the 2 ns step limit
* matches the whole-modulator benches (design failure notes).
.param tclk=62.5n tdel=20n hold=3
.param ystart=-0.4 ystop=0.4 cycles=24

* supplies and reference with the top level's decoupling
VDD vdd 0 {vdd}
VREF vrefs 0 {vref}
RREF vrefs vref 10
XCREF vref 0 cap_cmim w=36.4u l=36.4u

* clock pin with its pad and wire
.param clock_period={tclk} clock_start={tdel-0.1n}
.include clock.inc
RCLK clks clk 50
XCPAD clk 0 cparasitic c=20f
XCWCLK clk 0 cparasitic c=30f

* CLKB and CLKQ inverters and wires equal to those in the clocking block
XICBN clkb clk 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XICBP clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XICQN clkq clkb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XICQP clkq clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XCWB clkb 0 cparasitic c=15f
XCWQ clkq 0 cparasitic c=20f

* The rest of the CLKB load in the clocking block as gate-only devices: the
* CLKD inverter and the clock gates of six latches and two flops, 11u of NMOS
* and 10u of PMOS in all. This must follow the clocking block.
XLBN 0 clkb 0 0 sg13_lv_nmos w=11u l=0.13u ng=11
XLBP vdd clkb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=10

* OTA stand-in at the 0.5 V output common mode. 1.2k is the largest
* closed-loop output impedance of the OTA in its network at tt (near 100 MHz).
* YP - YN runs from ystart to ystop over the cycles after the hold.
VYC yc 0 {vref}
VYP ysp yc PWL(0 {ystart/2} {hold*tclk} {ystart/2} {(hold+cycles)*tclk} {ystop/2})
VYN ysn yc PWL(0 {-ystart/2} {hold*tclk} {-ystart/2} {(hold+cycles)*tclk} {-ystop/2})
RYP ysp yp 1.2k
RYN ysn yn 1.2k

* adder with its direct-path units held at one code
VPH ph 0 {vdd}
XADD yp yn vref 0 ph 0 0 0 ph ph qp qn adder

* quantizer as at the top level, each output with about the gate load of
* the retiming logic
XLAD vref 0 th tm tl ladder
XCMP0 vdd 0 clkq qp qn tl th c0 c0b comparator
XCMP1 vdd 0 clkq qp qn tm tm c1 c1b comparator
XCMP2 vdd 0 clkq qp qn th tl c2 c2b comparator
XLC0N 0 c0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XLC0P vdd c0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XLC1N 0 c1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XLC1P vdd c1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XLC2N 0 c2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XLC2P vdd c2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.control
* Search state lives in the const plot, because every transient makes a
* new current plot and a vector made in one is not seen from the next.
let tclk = 62.5e-9
let tdel = 20e-9
let hold = 3
let tstart = hold*tclk
let tsample = 1e-9
let ycenter = vector(3)
let threshold = vector(3)
let k = 0
save v(vdd) v(qp) v(qn) v(c0) v(c1) v(c2)

* Coarse ramp, 33 mV of y a cycle. The network inverts, so a rising YP - YN
* lowers q and each output falls once, at its own threshold.
let ystart = -0.4
let ystop = 0.4
let cycles = 24
tran 1n 1.75u 0 2n
let vh = v(vdd)[0]/2
foreach out c0 c1 c2
  let tx = -1
  meas tran tx when v($out)=$&vh fall=1 td=$&tstart
  if tx < tstart
    echo "$out kept its decision over the coarse ramp"
    quit
  end
  let tedge = tdel + floor((tx - tdel)/tclk)*tclk
  let ymid = ystart + (ystop - ystart)*(tedge - tclk/2 - tstart)/(cycles*tclk)
  set ymid = "$&ymid"
  set coarseplot = "$curplot"
  setplot const
  let ycenter[k] = $ymid
  let k = k + 1
  setplot $coarseplot
end

* Fine ramp for each comparator, 16 cycles over 40 mV of y about the coarse
* crossing, which lies within half a coarse step of it. The threshold is the
* mean of q at the last edge before the output falls and at the edge where it
* falls.
setplot const
let cycles = 16
alterparam cycles = 16
let k = 0
foreach out c0 c1 c2
  let ystart = ycenter[k] - 20e-3
  let ystop = ycenter[k] + 20e-3
  alterparam ystart = $&ystart
  alterparam ystop = $&ystop
  reset
  tran 1n 1.25u 0 2n
  let q = v(qp) - v(qn)
  let vh = v(vdd)[0]/2
  let tfirst = tstart + tdel - tsample
  meas tran vfirst find v($out) at=$&tfirst
  if vfirst < vh
    echo "$out was already low at the start of its fine ramp"
    quit
  end
  let tx = -1
  meas tran tx when v($out)=$&vh fall=1 td=$&tstart
  if tx < tstart
    echo "$out kept its decision over its fine ramp"
    quit
  end
  let tedge = tdel + floor((tx - tdel)/tclk)*tclk
  let tnow = tedge - tsample
  let tbefore = tedge - tclk - tsample
  meas tran qnow find q at=$&tnow
  meas tran qbefore find q at=$&tbefore
  let crossing = (qnow + qbefore)/2
  set crossing = "$&crossing"
  setplot const
  let threshold[k] = $crossing
  let k = k + 1
end

* comparator 0 sits at -60 mV and comparator 2 at +60 mV
let threshold_low_mv = threshold[0]*1e3
let threshold_mid_mv = threshold[1]*1e3
let threshold_high_mv = threshold[2]*1e3
let threshold_error_max_mv = abs(threshold_low_mv + 60)
if abs(threshold_high_mv - 60) > threshold_error_max_mv
  let threshold_error_max_mv = abs(threshold_high_mv - 60)
end
print threshold_low_mv threshold_mid_mv threshold_high_mv threshold_error_max_mv
.endc
.end
