rate_change: RATE and the clock switched from 16 to 8 MS/s together, half-scale DC input
.include ../circuits/zebdualrate.spice
.param vref=0.5
.param period=62.5n input_fs=0.5 fast=40 cycles=170
.param rateon=1

.include trim.inc

VDD vdd 0 {vdd}
VREF vrefs 0 {vref}
RREF vrefs vref 10
VINP vinps 0 {vref/2 + input_fs*vref/2}
VINN vinns 0 {vref/2 - input_fs*vref/2}
RINP vinps vinp 100
RINN vinns vinn 100

* clock: fast periods up to cycle fast, then twice as long
.param clock_period={period} clock_start={period}
.include clock_rate_change.inc
RCLK clks clk 50
XCPAD clk 0 cparasitic c=20f

* RATE falls in the low phase of the last fast period, a quarter period before the first
* slow one starts
VRATE rate 0 PWL(0 {vdd} {(fast + 0.75)*period} {vdd} {(fast + 0.75)*period + 0.2n} 0)
VT0 trim0 0 {vdd*bit0}
VT1 trim1 0 {vdd*bit1}
VT2 trim2 0 {vdd*bit2}

XDUT vdd 0 vref vinp vinn clk rate trim0 trim1 trim2 dout0 dout1 dout2 zebdualrate
CL0 dout0 0 10f
CL1 dout1 0 10f
CL2 dout2 0 10f

.tran 1n {(2*cycles - fast + 1)*period} 0 2n
.save v(per) v(nfast) v(ncyc) v(vdd) v(dout0) v(dout1) v(dout2) v(xdut.yp) v(xdut.yn)

VPER per 0 {period}
VFAST nfast 0 {fast}
VCYC ncyc 0 {cycles}

.control
run
linearize v(per) v(nfast) v(ncyc) v(vdd) v(dout0) v(dout1) v(dout2) v(xdut.yp) v(xdut.yn)
let step = time[1] - time[0]
let half = v(vdd)[0]/2
let per = v(per)[0]
let fast = v(nfast)[0]
let cycles = v(ncyc)[0]

* one line a cycle, read 0.9 of its period after its rising edge: index, period in ns, the
* number of ones in DOUT and the OTA outputs
echo "zebdualrate rate change record" > rate_change.txt
echo "fast $&fast" >> rate_change.txt
let k = 0
while k lt cycles
  if k lt fast
    let tk = (k + 1)*per + 0.9*per
    let pk = per
  else
    let tk = (2*k - fast + 1)*per + 1.8*per
    let pk = 2*per
  end
  let idx = floor(tk/step + 0.5)
  let n = (v(dout0)[idx] gt half) + (v(dout1)[idx] gt half) + (v(dout2)[idx] gt half)
  let yp = v(xdut.yp)[idx]
  let yn = v(xdut.yn)[idx]
  let pns = pk*1e9
  echo "$&k $&pns $&n $&yp $&yn" >> rate_change.txt
  let k = k + 1
end
echo "end" >> rate_change.txt
.endc
