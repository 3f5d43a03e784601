model noise: input-referred noise of the network, DAC legs and OTA in the loop, from .noise (an estimate)

.include ../ota_load.inc
XCORE vdda 0 vref vinp vinn gp gn ap an yp yn ib rsl t0 t1 t2 core

* KLU breaks .noise, so this deck goes back to the sparse solver.
.options sparse

* the band, 500 kHz at 16 MS/s and 250 kHz at 8 MS/s, from its 128th part up
.param band={250e3*(1 + rate)}
VBAND bandv 0 {band}

.control
save all
op
let band = v(bandv)
let lowest = band/128
set band = "$&band"
set lowest = "$&lowest"

* VINP alone is a differential input of the same size, so inoise is referred to VINP - VINN.
noise v(yp, yn) vinp lin 128 $lowest $band
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
