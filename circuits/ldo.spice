* ldo: low-dropout regulator for the DCO's rail, vout = 1.25 x vref (1.50 V) from vdd 1.71-1.89 V, loads 2-10 mA.
* One-stage error amplifier (thick-oxide NMOS pair, PMOS mirror matched to the pass device) straight onto the pass
* gate, PMOS pass device, matched poly divider, bias from vref across a kit resistor, on-chip decoupling.

.subckt ldo vref vout vdd vss
* reference hold: the reference may be high-impedance (~10 pF behind megohms), and the pair's gate-drain
* capacitance couples the amplifier output's vdd ripple into its gate (~24 fF: -52 dB at vout against 10 pF
* alone); ~19 pF more on vref (MOS, 2400 um2) takes that to about -60 dB. Straight on the pin: a resistor in front
* of it put its kT/C (~17 uV at vout, 10 kOhm) inside the noise band.
xcvf vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=24
* bias: vref across xrbias sets ~7 uA in xnb (1.2 V less its Vgs over ~25 kOhm), mirrored by the LVT pair
* xpb/xpc (std PMOS needs ~1.5 V of Vsg at ss_cold, which left xnb in triode) into xnc, the tail's reference.
* With vref at 0 V nothing conducts and the mirror load holds the pass gate at vdd: vout rises with vref.
xnb nbd vref nbs vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long: current set by xrbias, not by vdd
xrbias nbs vss vss sky130_fd_pr__res_xhigh_po w=1 l=12
xpb nbd nbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc nbt nbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc nbt nbt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* error amplifier. Tail 40 x the bias: ~290 uA at tt, gm ~4 mS in weak inversion, which with the pass gate's
* ~80 pF sets the loop's reach at 1 MHz.
xnt tail nbt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=40
* Input pair thick oxide: its ~1 V of Vgs puts the tail low enough that the pair stays saturated with the pass
* gate at 0.52 V (ss_cold, 10 mA; the std pass device needs ~1.15 V of Vsg there). 2 um long for gds and flicker.
xn1 md fb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8  $ feedback: mirror side
xn2 gate vref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8  $ reference: output side
* mirror load: the pass device's own type, at its current density at ~3 mA (400 um at ~145 uA against 12000 um),
* so md sits near the gate (below it by the ~75 mV across xrs), both pair drains move alike with vdd and
* the pair's gds imbalance cancels. xrs1/xrs2 (~525 Ohm, 2 x gm^-1) degenerate the mirror: its thermal noise was half the
* output noise (52 uV at ff_hot without, 47 uV with)
xp1 md md s1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=80
xp2 gate md s2 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=80
xrs1 vdd s1 vss sky130_fd_pr__res_high_po w=2 l=2
xrs2 vdd s2 vss sky130_fd_pr__res_high_po w=2 l=2
* ripple feed-forward: with vdd moving, md lags it by jw xcff / gm(xp1), so xp2 pushes jw xcff vdd into the gate:
* the current the pass device's gate-drain capacitance draws from the gate toward the quiet
* vout, which the amplifier would otherwise supply from an error at its input. 1.57 pF (MIM 28 x 28 um): the
* best at 1 MHz moves with the load, ~1.35 pF at 2-3 mA and ~1.8 pF at ss_cold's 5.4 mA; this one holds -51.5 dB
* or better at both; without it 1 MHz read -45 dB at tt.
xcff md vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* pass device: 12000 um at 0.5 um, saturated with 0.21 V across it at 10 mA (ss_cold, 1.71 V; Vdsat 0.12 V)
xpass vout gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1500
* gate to vdd: a PMOS capacitor in the pass device's well (4800 um2, ~41 pF); holds the gate to vdd above the
* amplifier's band, and with the pass device's own ~30 pF sets the loop's reach: 17 pF put the output noise at
* 53 uV at ff_hot, 34 pF at 50; with this decoupling 34 pF read 48.8 uV at 6.5 mA (ff_hot), 41 pF 47.8
xcgv vdd gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=48
* divider: one unit over four of the same kit poly (~6 kOhm each, 50 uA): the ratio is the units' (1.25); the
* low total keeps its thermal noise at vout ~11 nV/rtHz. The 325 Ohm/sq poly: the 2 kOhm/sq one's model has no
* body thermal noise in ngspice's .noise (a 24 kOhm unit read 1.6 nV/rtHz against 19.9), so it would hide this
xrt vout fb vss sky130_fd_pr__res_high_po w=1 l=18
xrd1 fb d1 vss sky130_fd_pr__res_high_po w=1 l=18
xrd2 d1 d2 vss sky130_fd_pr__res_high_po w=1 l=18
xrd3 d2 d3 vss sky130_fd_pr__res_high_po w=1 l=18
xrd4 d3 vss vss sky130_fd_pr__res_high_po w=1 l=18
* feed-forward across the top unit (MIM, 14 x 25 x 25 um, ~20 pF): above its ~1.3 MHz zero fb follows vout, so the
* divider's own noise and the amplifier's reach the output at unity rather than 1.25 x (50.5 -> 37.5 uV at tt)
xcft vout fb sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=14
* decoupling, 0.25 mm2: thin-oxide NMOS capacitors (1.5 V on the gate, ~0.78 pF a 10 x 10 um unit) under MIM of
* the same footprint (~0.2 pF a unit). ~150 pF straight on vout takes the ring's edges; ~2.3 nF through xrdamp
* (~24 Ohm) sets the loop's output node resistive above ~3 MHz, near the loop's crossover (2.8-4.7 MHz), for a
* phase margin of 46-61 deg: 1 nF straight on vout and 1 nF behind 10 Ohm rang near 4 MHz against the gate's
* integrator (13 deg of margin), all 2 nF straight on vout has 6.5 deg, ~17 Ohm gave 37 deg and a 317 ns load
* settle at ff_hot. Above the crossover, rejection is this branch and the ring's own conductance against the pass
* device's gds (0.5 mS at 2.6 mA at tt, 1.55 mS at 5.4 mA at ss_cold): 10 MHz asks ~100 times that, 1/xrdamp
* gives ~42 mS.
xdec1 vss vout vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=150
xmim1 vout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=150
xrdamp vout damp sky130_fd_pr__res_generic_po w=2.0 l=1
xdec2 vss damp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2350
xmim2 damp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2350
* wire: the gate's run along the pass device (~250 um of met2), vout's strap to the ring (~1 mm of met3/met4)
cw_gate gate vss 50f
cw_vout vout vss 200f
.ends
