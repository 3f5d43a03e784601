* zebdualrate: second-order CT delta-sigma modulator, top level
.include core.spice

.subckt zebdualrate VDD VSS VREF VINP VINN CLK RATE TRIM0 TRIM1 TRIM2 DOUT0 DOUT1 DOUT2

* loop filter and feedback
XBIAS VDD VSS RF IB bias
XCORE VDD VSS VREF VINP VINN GP GN AP AN YP YN IB RSL T0 T1 T2 core
XDAC VREF VSS U0 U1 U2 UB0 UB1 UB2 GP GN AP AN dac

* quantizer with the direct path summed at its input
XADD YP YN VREF VSS P0 P1 P2 PB0 PB1 PB2 QP QN adder
XLAD VREF VSS TH TM TL ladder
XCMP0 VDD VSS CLKQ QP QN TL TH C0 C0B comparator
XCMP1 VDD VSS CLKQ QP QN TM TM C1 C1B comparator
XCMP2 VDD VSS CLKQ QP QN TH TL C2 C2B comparator

* retiming, DWA and switch drive
XCLK VDD VSS CLK RATE TRIM0 TRIM1 TRIM2 C0 C1 C2 C0B C1B C2B CLKQ DOUT0 DOUT1 DOUT2
+ U0 U1 U2 UB0 UB1 UB2 P0 P1 P2 PB0 PB1 PB2 RF RSL T0 T1 T2 clocking

* reference decoupling, 2 pF against the switching transients of the DAC and
* direct-path units
XCREF VREF VSS cap_cmim w=36.4u l=36.4u

* clock input wire, which also keeps the driver's node from being a sub-picosecond pole
XCWCLK CLK VSS cparasitic c=30f

.ends zebdualrate
