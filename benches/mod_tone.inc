* shared body of the modulator tone benches
VDD vdd 0 {vdd}
VREF vrefs 0 {vref}
RREF vrefs vref 10

* differential sine through 100 ohm a side, amp of full scale, coherent over the record
.param ftone={tone_cycles/(cycles*period)}
VINP vinps 0 SIN({vref/2} {amp*vref/2} {ftone})
VINN vinns 0 SIN({vref/2} {-amp*vref/2} {ftone})
RINP vinps vinp 100
RINN vinns vinn 100

* clock through 50 ohm, 200 ps edges, rising at k period
VCLK clks 0 PULSE(0 {vdd} {period} 0.2n 0.2n {period/2 - 0.2n} {period})
RCLK clks clk 50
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

* The step limit bounds the first step into a rising clock edge. ngspice drops the
* end-of-rise breakpoint of the PULSE source at some edges and then steps 0.1 of the
* step limit at once, which with 2 ns crosses the whole edge and stops the run. The
* configuration's reltol of 1e-4 stays: with 1e-3 the error control let a 250 ps step
* run into a latch decision at ss_cold, Newton failed there, and ngspice never
* recovers from a failed attempt (design failure notes).
.tran 1n {(settle + cycles + 1)*period + period} 0 0.5n
.save v(per) v(nset) v(ncyc) v(namp) v(ntone) v(vdd) v(clk) v(code) v(dout0) v(dout1) v(dout2) i(vdd) v(xdut.yp) v(xdut.yn)

VPER per 0 {period}
VSET nset 0 {settle}
VCYC ncyc 0 {cycles}
VAMP namp 0 {amp}
VTONE ntone 0 {tone_cycles}

.control
run
linearize v(per) v(nset) v(ncyc) v(namp) v(ntone) v(vdd) v(dout0) v(dout1) v(dout2) v(code)
let half = v(vdd)[0]/2
let per = v(per)[0]
let settle = v(nset)[0]
let cycles = v(ncyc)[0]
let total = settle + cycles
let step = time[1] - time[0]

* one line a cycle: index and the number of ones in DOUT, read 0.9 of a period after the rising edge
echo "zebdualrate dout record" > dout.txt
let amp = v(namp)[0]
let tone = v(ntone)[0]
echo "input_fs $&amp" >> dout.txt
echo "settle $&settle" >> dout.txt
echo "cycles $&cycles" >> dout.txt
echo "tone_cycles $&tone" >> dout.txt
let k = 0
while k lt total
  let idx = floor(((k + 1)*per + 0.9*per)/step + 0.5)
  let n = (v(dout0)[idx] gt half) + (v(dout1)[idx] gt half) + (v(dout2)[idx] gt half)
  echo "$&k $&n" >> dout.txt
  let k = k + 1
end
echo "end" >> dout.txt
let t0 = (settle + 1)*per
let t1 = (total + 1)*per
set t0 = "$&t0"
set t1 = "$&t1"
setplot tran1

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
