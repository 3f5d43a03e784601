* shared body of the modulator benches: DUT, supplies, clock, record and figures
VDD vdd 0 {vdd}
VREF vrefs 0 {vref}
RREF vrefs vref 10

* input through 100 ohm a side, its sources in the deck
RINP vinps vinp 100
RINN vinns vinn 100

* clock through 50 ohm, rising at k period
.param clock_period={period} clock_start={period}
.include clock.inc
RCLK clks clk 50
* pad and bond wire on the clock pin
XCPAD clk 0 cparasitic c=20f

VRATE rate 0 {vdd*rateon}
VT0 trim0 0 {vdd*bit0}
VT1 trim1 0 {vdd*bit1}
VT2 trim2 0 {vdd*bit2}
VCODE code 0 {code}

XDUT vdd 0 vref vinp vinn clk rate trim0 trim1 trim2 dout0 dout1 dout2 zebdualrate
CL0 dout0 0 10f
CL1 dout1 0 10f
CL2 dout2 0 10f

* The clock keeps a breakpoint at every edge, so the step limit no longer guards the edges.
* Above 2 ns it saves few steps (design failure notes).
.tran 1n {(settle + cycles + 1)*period + period} 0 2n
.save v(per) v(nset) v(ncyc) v(ninfs) v(ntone) v(vdd) v(clk) v(code) v(dout0) v(dout1) v(dout2) i(vdd) v(xdut.yp) v(xdut.yn) v(xdut.u0) v(xdut.u1) v(xdut.u2)
+ v(xdut.qp) v(xdut.qn)

VPER per 0 {period}
VSET nset 0 {settle}
VCYC ncyc 0 {cycles}
VINFS ninfs 0 {input_fs}
VTONE ntone 0 {tone_cycles}

.control
run
linearize v(per) v(nset) v(ncyc) v(ninfs) v(ntone) v(vdd) v(dout0) v(dout1) v(dout2) v(xdut.u0) v(code)
let half = v(vdd)[0]/2
let per = v(per)[0]
let settle = v(nset)[0]
let cycles = v(ncyc)[0]
let total = settle + cycles
let step = time[1] - time[0]

* one line a cycle: index and the number of ones in DOUT, read 0.9 of a period after the rising edge
echo "zebdualrate dout record" > dout.txt
let input_fs = v(ninfs)[0]
let tone = v(ntone)[0]
echo "input_fs $&input_fs" >> dout.txt
echo "settle $&settle" >> dout.txt
echo "cycles $&cycles" >> dout.txt
if tone gt 0
  echo "tone_cycles $&tone" >> dout.txt
end
let k = 0
let lastu = -1
let tswitch = 0
let lastn = -1
set falls = ( )
while k lt total
  let idx = floor(((k + 1)*per + 0.9*per)/step + 0.5)
  let n = (v(dout0)[idx] gt half) + (v(dout1)[idx] gt half) + (v(dout2)[idx] gt half)
  echo "$&k $&n" >> dout.txt
  let u = v(xdut.u0)[idx] gt half
  if k gt settle
    if tswitch eq 0
      if u ne lastu
        let tswitch = (k + 1)*per
      end
    end
  end
  let lastu = u
  if k gt settle
    if n lt lastn
      let tfell = (k + 1)*per
      set falls = ( $falls $&tfell )
    end
  end
  let lastn = n
  let k = k + 1
end
echo "end" >> dout.txt
let t0 = (settle + 1)*per
let t1 = (total + 1)*per

* loop delay, CLK rise to the DAC switch gate of unit 0 in a cycle where it moved,
* measured on the raw time points
let tfrom = tswitch - 1e-9
set tfrom = "$&tfrom"
set tswitch = "$&tswitch"
set half = "$&half"
set per = "$&per"
set t0 = "$&t0"
set t1 = "$&t1"
setplot tran1
meas tran loop_delay trig v(clk) val=$half rise=1 td=$tfrom targ v(xdut.u0) val=$half cross=1 td=$tswitch
let loop_delay_ns = loop_delay*1e9
let loop_delay_ts = loop_delay/$per
print loop_delay_ns loop_delay_ts

* Loop delay to the quantizer input: CLK rise to 50% of the step of q = QP - QN that the
* direct path makes, averaged over the decoded cycles whose code fell. The y share of q
* (alpha = 0.514 in the adder) is taken out so that the filter's ramp does not move the
* 50% point, and the level after the step is read 0.4 of a period after the falling edge.
* Steps where the code rose are left out because the comparators' reset kick, which
* depends on their decisions, lands on q at the same time and is largest at code 3.
let qdirect = v(xdut.qp) - v(xdut.qn) - 0.514*(v(xdut.yn) - v(xdut.yp))
let delay_sum = 0
let step_sum = 0
let steps = 0
foreach tfell $falls
  let tqfrom = $tfell - 1e-9
  let tqfall = $tfell + $per/2
  let tqafter = $tfell + 0.9*$per
  set tqfrom = "$&tqfrom"
  set tqfall = "$&tqfall"
  set tqafter = "$&tqafter"
  meas tran q_before find qdirect at=$tqfall
  meas tran q_after find qdirect at=$tqafter
  let qmid = (q_before + q_after)/2
  set qmid = "$&qmid"
  meas tran delay_q trig v(clk) val=$half rise=1 td=$tqfrom targ qdirect val=$qmid cross=1 td=$tqfall
  let delay_sum = delay_sum + delay_q
  let step_sum = step_sum + q_after - q_before
  let steps = steps + 1
end
let q_steps = steps
let q_step_mv = step_sum/steps*1e3
let loop_delay_q_ns = delay_sum/steps*1e9
let loop_delay_q_ts = delay_sum/steps/$per
print q_steps q_step_mv loop_delay_q_ns loop_delay_q_ts

* supply current and OTA output peaks over the decoded cycles
meas tran idd_avg avg i(vdd) from=$t0 to=$t1
let idd_ma = -idd_avg*1e3
meas tran yp_max max v(xdut.yp) from=$t0 to=$t1
meas tran yp_min min v(xdut.yp) from=$t0 to=$t1
meas tran yn_max max v(xdut.yn) from=$t0 to=$t1
meas tran yn_min min v(xdut.yn) from=$t0 to=$t1
let trim_code = v(code)[0]
print idd_ma trim_code
.endc
