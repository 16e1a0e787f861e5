* LDO bench, transients: start-up from a 1 us vdd ramp, then the ring's current stepped down and up (10 ns edges)
* include
.include "@header@"
.include "@cells@"
* options
.option minbreak=1e-12
* no bypass: under it the MOS capacitors of the reference filter, on a node that barely moves, kept stale charge
* and drew a false ~1.5 uA, pulling vref 30 mV low at tt
.option bypass=0
* sources
* supply: 0 to the corner's vdd in 1 us through 0.1 Ohm of bond wire and pad
vsup vin 0 PWL(0 0 @ramp@ @vdd@)
rsup vin vdd 0.1
@reference@
* block and load
xldo vref vout vdd 0 ldo
* the ring's load: its current at this corner I(t) (0/0, stepped to 511/255 and back) at 1.50 V, scaled as
* (v/1.5)^alpha with alpha = G 1.5 / I0, so I0 and G = dI/dV at 1.50 V are the measured ones and it draws nothing
* at 0 V during the ramp (a bench element)
viset iset 0 PWL(@steps@)
bload vout 0 I={v(iset) * pow(max(v(vout), 0) / 1.5, @alpha@)}
* analysis
.tran @tstep@ @stop@ 0 @tmax@
* measures
.control
set wr_singlescale
run
wrdata @data@ v(vout) v(vdd) v(vref) v(iset)
.endc
.end
