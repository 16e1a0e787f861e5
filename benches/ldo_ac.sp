* LDO bench, small signal: operating point, supply rejection (.ac) and output noise (.noise)
* include
.include "@header@"
.include "@cells@"
* options
.option sparse  $ KLU breaks .noise
* sources
* supply: the corner's vdd through 0.1 Ohm of bond wire and pad; the transfer is taken from the cell's vdd pin
vsup vin 0 dc @vdd@ ac 1
rsup vin vdd 0.1
@reference@
* block and load
xldo vref vout vdd 0 ldo
* the operating point starts from the line transient's last point, milliseconds after power-up: the reference
* cell has a second DC solution (vref near vdd), which an operating point from scratch fell into at tt, and its
* filter bypass's timer node has no DC path (a point from scratch held the bypass on)
@nodeset@* the ring's measured small-signal load at this corner: I0 at 1.50 V and G = dI/dV (a linear bench element; held
* at 0 A below ~1 V, where it would source current, so no operating point has the load holding vout up)
bload vout 0 I={max(@i0@ + @g@ * (v(vout) - 1.5), 0)}
* analysis and measures
.control
set wr_singlescale
op
print v(vout) v(vref) i(vsup)
let q_vdd = -i(vsup)
print q_vdd
ac dec 50 1k 100meg
let rejection = v(vout) / v(vdd)
wrdata @data_ac@ mag(rejection)
noise v(vout) vsup dec 50 @noise_low@ @noise_high@
setplot noise1
wrdata @data_noise@ onoise_spectrum
.endc
.end
