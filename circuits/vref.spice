* vref: 1.20 V bandgap reference on the kit's vertical pnp (current-mode PTAT core held by a one-stage amplifier),
* a kick start-up that leaves no zero state, and a 16 Mohm / 10 pF output filter shorted during start-up.
.subckt vref vref vdd vss
* vref out (high impedance: gates of the regulators' error amplifiers only); vdd, vss supplies
*
* Core: I = dVBE / R1 in each branch, ~12 uA at tt (vcore's node, R2 against 10 pF while the filter is shorted,
* then settles in ~0.4 us). na = VBE(Q1), nb = VBE(Q2, 8 units) + I R1; the amplifier holds na = nb, and the
* third branch gives vcore = VBE(Q3) + I R2 = VBE + (R2/R1) VT ln 8.
* Low-Vt PMOS mirror (the standard pfet needs ~1.3 V of Vsg at 4 uA), three units of W/L = 8 a branch: Vov ~0.2 V
* at 6 uA a unit at ff_hot, so ~0.25 V across each keeps it saturated; under 0.51 V for mirror and cascode at 1.71 V.
* 48 x 6 um units: xm3 against xm1 sets vref through R2, and the low-Vt pfet mismatches twice the standard one
xm1 a1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 m=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2 a2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 m=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm3 a3 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 m=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
* cascodes: the three mirror drains sit alike at vdd - ~0.25 V whatever vdd and the branch voltage, so xm3's current
* follows xm1's (uncascoded, xm3 at 0.5 V against xm1 at 1.1 V moved vcore 2.4 mV over 1.71 to 1.89 V at ff_hot)
xc1 na pc a1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 m=3 ad=9.28 as=9.28 pd=64.58 ps=64.58
xc2 nb pc a2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 m=3 ad=9.28 as=9.28 pd=64.58 ps=64.58
xc3 vcore pc a3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 m=3 ad=9.28 as=9.28 pd=64.58 ps=64.58
* cascode bias: a quarter-size mirror unit as a diode at the unit's current sets pc one Vov below the mirror's gate,
* so each mirror device keeps about that across it
xcb pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs pc nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 4 uA, as the tail
* pnp: emitter p+ in the nwell base, substrate collector; base and collector at vss. 1 : 8, dVBE = VT ln 8 = 54 mV
xq1 vss vss na sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a vss vss nr sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units around Q1 in the layout (common centroid)
xq2b vss vss nr sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss nr sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss nr sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss nr sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss nr sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss nr sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss nr sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3 vss vss nq3 sky130_fd_pr__pnp_05v5_W3p40L3p40
* R1 and R2 of the same 325 ohm/sq poly and width, so the ratio holds over process and temperature; 2.85 um wide
* for matching (the ratio's error moves vref by ~0.6 V times it)
xr1 nb nr vss sky130_fd_pr__res_high_po w=2.85 l=37 $ 4.4 kohm: I = 54 mV / R1 = 12 uA
xr2 vcore nq3 vss sky130_fd_pr__res_high_po w=2.85 l=313.7 $ 36 kohm, R2/R1 = 8.2: vcore = 1.20 V at tt
*
* Amplifier: low-Vt NMOS pair, weak inversion at 2 uA a side (Vgs 0.32 to 0.48 V leaves 0.2 to 0.36 V for the
* tail under VBE at every corner), 80 x 2 um against offset (vref sees it times R2/R1) and flicker; not longer:
* an 80 x 4 um pair hung the start 30 us at vcore ~0.6 V. Output straight onto pg, whose gate load (~20 pF of
* mirror gates) is the dominant pole. nb up -> more current in xmb -> pg up -> less core current: negative
* feedback through nb (R1 + 1/gm) over na (1/gm only).
xma pg na tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmb nl nb tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
* PMOS mirror load at the core's current density (W/L 4 at 2 uA): no systematic offset; 32 x 8 um against offset
xml nl nl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmo pg nl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
* tail: 4 uA, a third of the core current, through the NMOS diode xnd; wide for a low Vds,sat (0.2 V at ff_hot)
xmbias nbias pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xnd nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xnt tail nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* pg held to vdd at high frequency: the mirrors' Vsg, so the currents, stay put under supply ripple
xcp vdd pg sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
*
* Start-up: with the core off (vcore = 0) the weak xmw pulls kick up and xmk pulls pg down, which turns the core
* on; once vcore is up xms holds kick at vss. xmw (standard Vt ~0.9 V) is off at Vsg = vdd - 1.2 V once running.
xmw kick vcore vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms kick vcore vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk pg kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* Output filter: 16 Mohm x 10 pF, ~1 kHz, against the core's noise and supply ripple. During start-up xmbp shorts
* the resistor until the timer node tb, charged by a small copy of the core current, passes ~vcore - 0.5 V, some
* 40 us (ff_hot) to 290 us (ss_cold) after vcore is up: past the 100 us ramp, where the core regulates only above
* ~1.5 V. Linear MIM capacitors on vref and tb: a MOS gate's charge is frozen by device bypass (bypass=1) while
* these nodes creep at ~0.3 mV/us, which stalled vref 44 mV low in such a run.
* 16 Mohm: sixteen long lvt pfets in series at Vsg = vcore (gates at vss), ~1 Mohm each in deep triode; their
* channel noise is in the kit's model (the 2 kohm/sq poly's is not), 0.42 x 20 um each, ~200 um2 in all; well at vcore
xrf1 vcore vss rf1 vcore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf2 rf1 vss rf2 vcore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf3 rf2 vss rf3 vcore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf4 rf3 vss rf4 vcore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf5 rf4 vss rf5 vcore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf6 rf5 vss rf6 vcore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf7 rf6 vss rf7 vcore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf8 rf7 vss rf8 vcore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf9 rf8 vss rf9 vcore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf10 rf9 vss rf10 vcore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf11 rf10 vss rf11 vcore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf12 rf11 vss rf12 vcore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf13 rf12 vss rf13 vcore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf14 rf13 vss rf14 vcore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf15 rf14 vss rf15 vcore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf16 rf15 vss vref vcore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcf vref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=8 $ 10 pF, 5000 um2 of MIM over the core
xmbp vref tb vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bypass, well at vcore
xmt1 tb1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ timer: ~10 nA, two long devices in series
xmt2 tb pg tb1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xct tb vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ timer cap 1.25 pF
xtr tb kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ timer held at 0 while the core is down
xtd vss vdd tb tb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tb follows a supply dip down, to ~vdd + 0.5 V
* estimated wire loads (met1 at 0.2 fF/um)
cw_pg pg vss 10f $ ~50 um to seven mirror gates
cw_pc pc vss 6f $ ~30 um to three cascode gates
cw_tb tb vss 4f $ ~20 um
cw_vref vref vss 6f $ ~30 um from the chain and the bypass to the cell's edge
cw_na na vss 4f $ ~20 um
cw_nb nb vss 4f
cw_vcore vcore vss 8f $ ~40 um to R2, xms, xmw, xmbp and the filter
.ends
