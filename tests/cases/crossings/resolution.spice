* stub of the resolution bench: figures from the supply, no bisection
xdut CLK INP INN OUTP OUTN VDD 0 latch_10mv
Vdd VDD 0 {vdd}
Vck CLK 0 0
Vinn INN 0 0.9
Vinp INP 0 0.9

.csparam supply = {vdd}
.control
op
let vtrip = 0.9
let band_below_uv = 0.2/supply
let band_above_uv = 0.3/supply
let band_uv = band_below_uv + band_above_uv
let tau_ps = 20*supply
echo vtrip = $&vtrip
echo band_below_uv = $&band_below_uv
echo band_above_uv = $&band_above_uv
echo band_uv = $&band_uv
echo tau_ps = $&tau_ps
.endc

.subckt latch_10mv CLK INP INN OUTP OUTN VDD VSS
.ends

.end
