* Duty-cycle corrector at a post-divider ratio: the dcc bench's chain from its supply ramp at /2, /4 or /8, then switched to /1
* include
.include "@header@"
.include "@cells@"
* options
* (the corner's, in the header)
* sources
* ramped from 0 V: the corrector's split MIMs preset vctl and filt at vdd/2; a known-good charge on the integrator
* at 0 V (vint, vctl, and the OTA's diode node d1) lands vctl near its settled value at the ratio instead
@start@
vdd vdd 0 pwl(0 0 @ramp@ {1*vdd})
* 1000 MHz through a transistor inverter (the DCO's output stage stand-in); the driver inverts, so the source
* gets 1 - duty_in
vsrc src 0 pulse(0 {vdd} 0.2n @edge@ @edge@ @high@ @period@)
xdrv_p ckv src vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv_n ckv src 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* select bits through transistor inverters (the PWLs carry the complement): the ratio's levels from the start,
* 0 (/1) after the switch, off the input edges
vsel_s1 sel_s1_b 0 pwl(0 {@s1_b@*vdd} @select@ {@s1_b@*vdd} @select_end@ {vdd})
xsel_s1_p s1 sel_s1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_s1_n s1 sel_s1_b 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
vsel_s0 sel_s0_b 0 pwl(0 {@s0_b@*vdd} @select@ {@s0_b@*vdd} @select_end@ {vdd})
xsel_s0_p s0 sel_s0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_s0_n s0 sel_s0_b 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* block and loads
xdcc ckv clk_out s0 s1 dcc_out vdd 0 dcc
xpd dcc_out s0 s1 pd_out vdd 0 postdiv
xob pd_out clk_out vdd 0 outbuf
cpad clk_out 0 200f  $ pad and next-stage load stand-in
* analysis
* max step T/50, as the dcc bench's loop run; uic: all supplies start at 0 V
.tran 5p @stop@ 0 20p uic
* measures: the bench takes vctl, the duties and the ratio from these waves. The return to /1 is settled once
* clk_out's mean level over each of the last @blocks@ blocks of 10 periods lies within @band@ V of the others,
* tested every 10 periods from @first@ s (100 periods after the switch) at a breakpoint; a settled run ends
* there, any other runs to @stop@ s. Block means by meas integ over the block's length (as the dcc loop run)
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
wrdata @wave@ v(ckv) v(dcc_out) v(clk_out) v(xdcc.vctl)
.endc
.end
