* dcc: integrating duty-cycle corrector: a skewed inverter whose pull-down/pull-up balance follows vctl, and a 5T OTA
* integrating RC-filtered clk_out (sense) against a poly-R vdd/2 onto vctl; at post-divider ratios 2, 4, 8 the filter also senses out.
* Loop sign: out and clk_out are in phase with in; n1 to clk_out is an odd count of inversions (seven).
.subckt dcc in sense s0 s1 out vdd vss

* skewed inverter: weak base pair keeps both edges at any vctl; the vctl branches set the balance
xbase_p n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ base pull-up, weak so the vctl branches dominate
xbase_n n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ base pull-down, minimum w, l=0.3 to match the weak pull-up
xup_ctl pu vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pull-up weight, weaker as vctl rises; lvt: well on at vctl ~ vdd/2 even at ss_cold
xup_sw n1 in pu vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch at the output side so vctl sees little kick-back
xdn_sw n1 in pd vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ switch
xdn_ctl pd vctl vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ pull-down weight; 01v8, not lvt, so it cuts off at low vctl at ff_hot (range for 60 % input)
xslow n1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ ~20 fF: slows n1 so the balance moves the crossing by +-100 ps at 1 GHz

* restoring chain, three inverters: a partial swing of n1 (its slow edge cut short by the other phase) leaves
* out full swing or still, never a runt; one inverter passed 1.1-1.6 V runts at ss_cold, which the post-divider
* took every other time (a half-rate clk_out near 50 %, read as lock by the averaging sense)
xout_p nr1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ p:n 3: threshold near vdd/2 at every corner for n1's slow edges
xout_n nr1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgain_p nr2 nr1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ small: gain, not drive
xgain_n nr2 nr1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdrv_p out nr2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives the post-divider input (p 3 / n 1) and the out TG
xdrv_n out nr2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* select: div1 high at /1 (s1 s0 = 00); the NOR is the bits' input driver, static (the bits change rarely)
xsel_pa nor_m s0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pair: 2x n for a balanced NOR
xsel_pb div1 s1 nor_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_na div1 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xsel_nb div1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiv1b_p div1_b div1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ complement for the TG gates
xdiv1b_n div1_b div1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense low-pass: 20 kohm into 0.3 pF + OTA gate, tau ~8 ns, ~45 mV p-p ripple at 1 GHz. clk_out's resistor is
* always in, with no switch: a TG in that path made its own ripple-current offset (+12 mV at filt, +0.7 % duty).
* At /2, /4, /8 a second 20 kohm from out joins at filt, so filt averages clk_out (fixed 50 %) and out: the loop
* stays closed through out at half gain. Its TG sits at out, where it is fully on in each phase (low Ron, no
* mid-rail nonlinearity), and it is off at /1, so the /1 loop sees only its leakage.
xr_sense sense filt vss sky130_fd_pr__res_xhigh_po w=0.69 l=6.4  $ ~20 kohm; no DC current, so its spread adds no offset
xtg_own_n own div1_b out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ~0.5 kohm full-rail, small beside 20 kohm; 01v8 for low leakage when off
xtg_own_p own div1 out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ p 2x n: Ron alike in the high and low phases
xr_own own filt vss sky130_fd_pr__res_xhigh_po w=0.69 l=6.4  $ ~20 kohm: equal weight; 10 kohm settled no faster and moved dcc_out 1 % further from 50 %
* out also feeds filt through 100 kohm at every ratio (weight 0.2): with clk_out at half rate near 50 % (the post-
* divider drops out pulses narrower than ~30 % at ss_cold, every other one), filt still reads out's low duty and the
* loop leaves that state; cost at /1: 0.2/1.2 of the chain's duty distortion (+1.2 % at ss_cold, less elsewhere)
xr_out_weak out filt vss sky130_fd_pr__res_xhigh_po w=0.69 l=32  $ ~100 kohm, no switch: on at /1 too
xc_filt_lo filt vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5  $ ~0.15 pF each side, 0.3 pF in all: the halves to vdd and vss start filt at vdd/2
xc_filt_hi vdd filt sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* Power-up preset: filt, vref, vint and vctl each have half their MIM to vdd, so a supply ramp leaves them near vdd/2
* (the bench's start; an .ic there stopped one ss_cold mismatch run at 90 ps, "Timestep too small" in the OTA).

* vdd/2 reference: two high-po resistors, area sized for 0.12 % match (~0.7 mV 1 sigma)
xr_top vdd vref vss sky130_fd_pr__res_high_po w=1.41 l=228.6  $ ~53 kohm: vref = 0.496 vdd, which centres the weak out path's
* shift at /1 (+0.2/1.2 of the chain's distortion: +0.5 % tt, +1.2 % ss_cold, +0.1-0.4 % ff_hot) over the corners
xr_bot vref vss vss sky130_fd_pr__res_high_po w=1.41 l=225
xc_ref_lo vref vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ ~0.1 pF each side: vref follows vdd through supply steps and the power-up ramp
xc_ref_hi vdd vref sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* tail bias: ~6 uA from a poly-R into a diode
xr_bias vdd nbias vss sky130_fd_pr__res_xhigh_po w=0.69 l=58  $ ~183 kohm
xbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long l for mirror accuracy
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1:1 copy

* OTA integrator: vref on the diode side, filt on the output side (duty high -> vctl falls)
xin_ref d1 vref tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 24 um^2: 1.1 mV 1 sigma each; lvt keeps the tail in saturation at ss_cold
xin_filt vctl filt tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_d d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt: d1 near the working vctl (the 01v8 pfet needs 1.4 V here); 16 um^2
xload_o vctl d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_int_lo vint vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2  $ ~0.9 pF each side, 1.8 pF integrator: half to vdd presets vint at vdd/2 on power-up
xc_int_hi vdd vint sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2  $ and moves vctl with vdd/2, as the skew stage's balance point moves
xr_zero vctl vint vss sky130_fd_pr__res_high_po w=1.41 l=8.7  $ ~2 kohm zero at ~45 MHz: phase margin where the skew gain is highest (ss_cold)
xc_ripple_lo vctl vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ ~0.1 pF each side: cuts the skew stage's gate kick-back on vctl (+-46 mV at 1 GHz without it)
xc_ripple_hi vdd vctl sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends
