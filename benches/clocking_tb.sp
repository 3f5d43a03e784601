clocking testbench: retiming, DWA rotation and switch drive at 16 MHz
.param vref=0.5
.param tdec=1.1n

VDD vdd 0 {vdd}
VREF vrefs 0 {vref}
RREF vrefs vref 10

* clock, 50 ohm, rising at k T
.param clock_period=62.5n clock_start=0
.include clock.inc
RCLK clks clk 50
* clock pin wire and pad
XCPAD clk 0 cparasitic c=50f

* static pins: fast rate, code 3
VRATE rate 0 {vdd}
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 0

* Comparator decisions tdec after each rising edge, codes as in the control block. The
* comparators decide 1.1 to 2.35 ns after the edge, and the control block runs both ends.
VC0 SC0 0 PWL(0 0 0.2n {vdd} 187.5n {vdd} 187.7n 0 250n 0 250.2n {vdd} 625n {vdd} 625.2n 0 687.5n 0 687.7n {vdd} 1000n {vdd} 1000.2n 0 1125n 0 1125.2n {vdd} 1312.5n {vdd} 1312.7n 0 1375n 0 1375.2n {vdd}) td={tdec}
VC1 SC1 0 PWL(0 0 62.5n 0 62.7n {vdd} 187.5n {vdd} 187.7n 0 250n 0 250.2n {vdd} 375n {vdd} 375.2n 0 500n 0 500.2n {vdd} 625n {vdd} 625.2n 0 750n 0 750.2n {vdd} 812.5n {vdd} 812.7n 0 875n 0 875.2n {vdd} 1000n {vdd} 1000.2n 0 1187.5n 0 1187.7n {vdd} 1312.5n {vdd} 1312.7n 0 1437.5n 0 1437.7n {vdd}) td={tdec}
VC2 SC2 0 PWL(0 0 125n 0 125.2n {vdd} 187.5n {vdd} 187.7n 0 500n 0 500.2n {vdd} 562.5n {vdd} 562.7n 0 875n 0 875.2n {vdd} 1000n {vdd} 1000.2n 0 1437.5n 0 1437.7n {vdd}) td={tdec}
RC0 SC0 c0 100
RC1 SC1 c1 100
RC2 SC2 c2 100

* complementary comparator outputs
EC0B SC0B 0 vdd SC0 1
EC1B SC1B 0 vdd SC1 1
EC2B SC2B 0 vdd SC2 1
RC0B SC0B c0b 100
RC1B SC1B c1b 100
RC2B SC2B c2b 100

XDUT vdd 0 clk rate t0 t1 t2 c0 c1 c2 c0b c1b c2b clkq dout0 dout1 dout2
+ u0 u1 u2 ub0 ub1 ub2 p0 p1 p2 pb0 pb1 pb2 rf rsl tb0 tb1 tb2 clocking

* next stages: the DAC and the adder on held nodes, the comparator clock pins as wire load
XDAC vref 0 u0 u1 u2 ub0 ub1 ub2 gp gn ap an dac
VGP gp 0 0.25
VGN gn 0 0.25
VAP ap 0 0.25
VAN an 0 0.25
XADD yp yn vref 0 p0 p1 p2 pb0 pb1 pb2 qp qn adder
VYP yp 0 0.5
VYN yn 0 0.5
XCL clkq 0 cparasitic c=60f

* the clock keeps its edge breakpoints, and the step limit is the other benches' (design
* failure notes)
.tran 1n 1550n 0 2n
.save v(vdd) v(u0) v(u1) v(u2) v(ub0) v(ub1) v(ub2) v(dout0) v(dout1) v(dout2) v(p0) v(pb0) v(clk) v(u0)

.control
set total = 0
set count = 0
set measured = 0

* one transient for each end of the decision time
foreach decision 1.1n 2.35n
  alterparam tdec = $decision
  reset
  run
  if $measured = 0
    let mid = v(vdd)[0]/2
    meas tran clk_to_dout trig v(clk) val=$&mid fall=2 targ v(dout1) val=$&mid rise=1
    let clk_to_dout_ns = clk_to_dout*1e9
    print clk_to_dout_ns
    set measured = 1
  end
  linearize v(vdd) v(clk) v(u0) v(u1) v(u2) v(ub0) v(ub1) v(ub2) v(dout0) v(dout1) v(dout2) v(p0) v(pb0)
  compose codes values 1 2 3 0 2 2 1 1 3 2 0 1 2 1 3 3 0 0 1 2 2 0 1 3
  let half = v(vdd)[0]/2
  let step = time[1] - time[0]
  let errors = 0
  let checked = 0

* the pointer has no reset: read it from the first cycle, whose code is 1
  let first = floor(46.25e-9/step + 0.5)
  let pointer = 0*(v(u0)[first] gt half) + 1*(v(u1)[first] gt half) + 2*(v(u2)[first] gt half)

* Each cycle is read 15 ns after its falling edge and again 1.25 ns before the next one.
* The second read fails when a latch lets the next decision through before it closes.
  let k = 0
  while k lt 24
    let n = codes[k]
    let opened = floor((k*62.5e-9 + 46.25e-9)/step + 0.5)
    let held = floor((k*62.5e-9 + 92.5e-9)/step + 0.5)
    let j = 0
    while j lt 3
      let slot = (j - pointer + 3) - 3*floor((j - pointer + 3)/3)
      let want = (slot lt n)
      foreach at opened held
        let idx = $at
        if j = 0
          let got = v(u0)[idx] gt half
          let gotb = v(ub0)[idx] gt half
          let dout = v(dout0)[idx] gt half
        end
        if j = 1
          let got = v(u1)[idx] gt half
          let gotb = v(ub1)[idx] gt half
          let dout = v(dout1)[idx] gt half
        end
        if j = 2
          let got = v(u2)[idx] gt half
          let gotb = v(ub2)[idx] gt half
          let dout = v(dout2)[idx] gt half
        end
        if got ne want
          let errors = errors + 1
        end
        if gotb eq want
          let errors = errors + 1
        end
        if dout ne (n gt j)
          let errors = errors + 1
        end
        let checked = checked + 3
      end
      let j = j + 1
    end
    let pointer = (pointer + n) - 3*floor((pointer + n)/3)
    let k = k + 1
  end
  echo "decision $decision after the edge: $&errors failures in $&checked checks"

  let sum_errors = $total + errors
  let sum_checked = $count + checked
  set total = "$&sum_errors"
  set count = "$&sum_checked"
end

let errors = $total
let checked = $count
print errors
print checked
.endc
.end
