* LDO bench, line regulation: vdd ramped up as at power-up, then held at each of a staircase of levels over 1.71 to 1.89 V
* include
.include "@header@"
.include "@cells@"
* options
* no bypass: under it the MOS capacitors on the reference's filter nodes kept stale charge (a false current)
.option bypass=0
* sources
* supply: 0 to the first level in 1 us, then each level held @hold@ s (the reference's output filter, ~0.5 ms,
* settles between them), through 0.1 Ohm of bond wire and pad. A transient and not a DC sweep: the reference has
* a second DC solution near vdd, which the DC sweep's continuation fell into.
vsup vin 0 PWL(@levels@)
rsup vin vdd 0.1
@reference@
* block and load
xldo vref vout vdd 0 ldo
* the ring's measured small-signal load at this corner: I0 at 1.50 V and G = dI/dV (a linear bench element; held
* at 0 A below ~1 V, where it would source current, so no operating point has the load holding vout up)
bload vout 0 I={max(@i0@ + @g@ * (v(vout) - 1.5), 0)}
* analysis: from rest (uic): at t = 0 every source is at 0 V and so is every node; the operating point's gmin
* stepping there met an overflow in a poly resistor's body expression (ss_cold, the redesigned ring's load)
.tran @tstep@ @stop@ 0 @tmax@ uic
* measures
.control
set wr_singlescale
run
wrdata @data@ v(vdd) v(vout) v(vref)
* every node at the last point (the reference's filter bypass long let go), for the small-signal deck's
* operating point
write @state@
.endc
.end
