* Duty-cycle corrector closed: 1000 MHz at an input duty through dcc -> postdiv (/1) -> outbuf -> 200 fF, from a supply ramp
* include
.include "@header@"
.include "@cells@"
* options
* (the corner's, in the header)
* sources
* supplies ramped from 0 V over 2 ns: a clean start, the corrector's split MIMs preset vctl and filt at vdd/2
* (an .ic on vctl and filt stopped one mismatch run); or with a known-good charge on the integrating capacitor
* (vint, and vctl beside it through the 2 k zero), set at 0 V so that the ramp's vdd/2 lands it near the settled
* vctl, with the OTA's diode node d1 set so that it lands near its working level
@start@
vdd vdd 0 pwl(0 0 @ramp@ {1*vdd})
* 1000 MHz through a transistor inverter (the DCO's output stage stand-in); the driver inverts, so the source
* gets 1 - duty_in; 50 % points of a trapezoid are width + one edge apart
vsrc src 0 pulse(0 {vdd} 0.2n @edge@ @edge@ @high@ @period@)
xdrv_p ckv src vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv_n ckv src 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* each block on its own supply source, for its power
vdd_dcc vdd_dcc 0 pwl(0 0 @ramp@ {1*vdd})
vdd_pd vdd_pd 0 pwl(0 0 @ramp@ {1*vdd})
vdd_ob vdd_ob 0 pwl(0 0 @ramp@ {1*vdd})
* block and loads
xdcc ckv clk_out 0 0 dcc_out vdd_dcc 0 dcc  $ select at /1, as the post-divider; sense = clk_out
xpd dcc_out 0 0 pd_out vdd_pd 0 postdiv
xob pd_out clk_out vdd_ob 0 outbuf
cpad clk_out 0 200f  $ pad and next-stage load stand-in
* analysis
* max step T/50: against 10 ps it moved the duty 0.04 % and cut the run by a third; uic: at t = 0 every supply
* is 0 V, so all nodes at 0 V is the state
.tran 5p @stop@ 0 @max_step@ uic
* measures: the bench takes duty, settling, vctl and the blocks' powers from these waves. Settled: clk_out's
* mean level over each of the last @blocks@ blocks of 10 periods within @band@ V of the others, tested every 10
* periods from @first@ s at a breakpoint; a settled run ends there, any other runs to @stop@ s. Block means
* by meas integ over the block's length: meas avg divides by a span that follows the time grid (0.1-0.2 % off)
.control
set wr_singlescale
let first = @first@
let block = @block@
let last = @stop@
let n = 0
let check = first
stop when time > $&check
run
while check < last - block / 2
  let k = 0
  let lo = 1e3
  let hi = -1e3
  while k < @blocks@
    let from = check - (k + 1) * block
    let to = check - k * block
    meas tran area integ v(clk_out) from=$&from to=$&to
    let level = area / block
    if level < lo
      let lo = level
    end
    if level > hi
      let hi = level
    end
    let k = k + 1
  end
  if hi - lo <= @band@
    echo settled_at = $&check
    break
  end
  let n = n + 1
  let check = first + n * block
  delete all
  if check < last - block / 2
    stop when time > $&check
  end
  resume
end
wrdata @wave@ v(ckv) v(clk_out) v(xdcc.vctl) i(vdd_dcc) i(vdd_pd) i(vdd_ob)
.endc
.end
