* dco: three-stage ring DCO, 9-bit coarse bank of one unit cell on n2 and n3, 8-bit fine bank on a MIM-divided
* sub-node of n1; ckv buffered from n3. A 1 switches capacitance in: f falls as a code rises.

* unit inverter of the bank drivers; a bit's driver is m copies, so each switch sees the same drive
.subckt dco_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 mult=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
.ends

* coarse unit: 2.7 x 2.7 um MIM (~16.6 fF; the perimeter share, and so the spread over the cap corners, is
* smaller than a 1.1 um unit's) into an LVT switch, Ron ~0.72 kOhm: Ron*C ~12 ps. The MIM top plate is the
* ring node, the bottom plate the drain. Devices carry m=1 so an instance's m= reaches them.
.subckt dco_cunit node d g vss
xc node d sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 m=1
xs d g vss vss sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 m=1 mult=1
cw d vss 0.5f m=1  $ switch drain up to the bottom plate: ~2.5 um of li/met1/met2 at 0.2 fF/um
.ends

* fine unit: minimum MIM into a minimum LVT switch
.subckt dco_funit s d g vss
xc s d sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xs d g vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
.ends

.subckt dco c0 c1 c2 c3 c4 c5 c6 c7 c8 f0 f1 f2 f3 f4 f5 f6 f7 ckv vdd vss
* ring at l = 0.15 (at l = 0.3 an earlier ring ran at 670 MHz). Sized for fmax >= 1050 MHz at ss_cold with the
* bank's wire; n1's stage is smaller, as n1 carries only the fine divider and no coarse cells.
xpr1 n1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ p twice n for mid-supply switching
xnr1 n1 n3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpr2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xnr2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xpr3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xnr3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
* output buffer: a small first stage loads n3 little; the second gives < 100 ps edges into ~25 fF
xpb1 nb n3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb1 nb n3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpb2 ckv nb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnb2 ckv nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* wire: n2 and n3 each run over 256 cells at a 3.54 um pitch (MIM + 0.84 um capm space), 906 um of met3/met4
* at 0.2 fF/um, plus ~100 um between the stages; n1 runs the stages and the 11.5 um coupling MIM
cw_n1 n1 vss 30f
cw_n2 n2 vss 201f
cw_n3 n3 vss 201f

* Coarse bank: bit j is 2^j unit cells, split evenly over n2 and n3 (bit 0 on n2), each half one instance
* with m=; its gate driver is 2^j unit inverters, so every cell sees the same switch drive (a shared small
* driver let the large bits' off gates follow their drains: carries of the wrong sign). Off drains sit at
* vdd/2 from a divider of their own, fed by the bit's inverted control cb: when the bit is on, cb is at 0 V
* and the divider and its drains carry no current, so nothing loads the ring; nothing returns to a ring
* node. Dividers and drain resistors shrink with the bit for a re-bias tau of ~20 ns after a bit turns off
* (>= 150 kOhm a cell everywhere: the drain stays a capacitor at the ring frequency).
* bit 0: 1 cell; dividers and drain resistors ~108 kOhm (w 0.35, l 14.7)
xic0 c0 cb0 vdd vss dco_inv m=1
xgc0 cb0 cg0 vdd vss dco_inv m=1
xra0 cb0 pc0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xrb0 pc0 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xu02 n2 dc02 cg0 vss dco_cunit m=1
xrd02 dc02 pc0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
* bit 1: 2 cells
xic1 c1 cb1 vdd vss dco_inv m=1
xgc1 cb1 cg1 vdd vss dco_inv m=2
xra1 cb1 pc1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xrb1 pc1 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xu12 n2 dc12 cg1 vss dco_cunit m=1
xrd12 dc12 pc1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xu13 n3 dc13 cg1 vss dco_cunit m=1
xrd13 dc13 pc1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
* bit 2: 4 cells
xic2 c2 cb2 vdd vss dco_inv m=1
xgc2 cb2 cg2 vdd vss dco_inv m=4
xra2 cb2 pc2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xrb2 pc2 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xu22 n2 dc22 cg2 vss dco_cunit m=2
xrd22 dc22 pc2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xu23 n3 dc23 cg2 vss dco_cunit m=2
xrd23 dc23 pc2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
* bit 3: 8 cells
xic3 c3 cb3 vdd vss dco_inv m=1
xgc3 cb3 cg3 vdd vss dco_inv m=8
xra3 cb3 pc3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xrb3 pc3 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xu32 n2 dc32 cg3 vss dco_cunit m=4
xrd32 dc32 pc3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xu33 n3 dc33 cg3 vss dco_cunit m=4
xrd33 dc33 pc3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
* bit 4: 16 cells
xic4 c4 cb4 vdd vss dco_inv m=1
xgc4 cb4 cg4 vdd vss dco_inv m=16
xra4 cb4 pc4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xrb4 pc4 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xu42 n2 dc42 cg4 vss dco_cunit m=8
xrd42 dc42 pc4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xu43 n3 dc43 cg4 vss dco_cunit m=8
xrd43 dc43 pc4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
* bit 5: 32 cells; ~54 kOhm (l 7.35)
xic5 c5 cb5 vdd vss dco_inv m=2
xgc5 cb5 cg5 vdd vss dco_inv m=32
xra5 cb5 pc5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.35
xrb5 pc5 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.35
xu52 n2 dc52 cg5 vss dco_cunit m=16
xrd52 dc52 pc5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.35
xu53 n3 dc53 cg5 vss dco_cunit m=16
xrd53 dc53 pc5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.35
* bit 6: 64 cells; ~27 kOhm (l 3.7)
xic6 c6 cb6 vdd vss dco_inv m=4
xgc6 cb6 cg6 vdd vss dco_inv m=64
xra6 cb6 pc6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.7
xrb6 pc6 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.7
xu62 n2 dc62 cg6 vss dco_cunit m=32
xrd62 dc62 pc6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.7
xu63 n3 dc63 cg6 vss dco_cunit m=32
xrd63 dc63 pc6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.7
* bit 7: 128 cells; ~12.6 kOhm (w 0.69, l 4)
xic7 c7 cb7 vdd vss dco_inv m=8
xgc7 cb7 cg7 vdd vss dco_inv m=128
xra7 cb7 pc7 vss sky130_fd_pr__res_xhigh_po w=0.69 l=4
xrb7 pc7 vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=4
xu72 n2 dc72 cg7 vss dco_cunit m=64
xrd72 dc72 pc7 vss sky130_fd_pr__res_xhigh_po w=0.69 l=4
xu73 n3 dc73 cg7 vss dco_cunit m=64
xrd73 dc73 pc7 vss sky130_fd_pr__res_xhigh_po w=0.69 l=4
* bit 8: 256 cells; ~6.5 kOhm (w 1.41, l 4.4); its divider draws 140 uA while the bit is off
xic8 c8 cb8 vdd vss dco_inv m=16
xgc8 cb8 cg8 vdd vss dco_inv m=256
xra8 cb8 pc8 vss sky130_fd_pr__res_xhigh_po w=1.41 l=4.4
xrb8 pc8 vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=4.4
xu82 n2 dc82 cg8 vss dco_cunit m=128
xrd82 dc82 pc8 vss sky130_fd_pr__res_xhigh_po w=1.41 l=4.4
xu83 n3 dc83 cg8 vss dco_cunit m=128
xrd83 dc83 pc8 vss sky130_fd_pr__res_xhigh_po w=1.41 l=4.4

* Fine bank: units on sub-node s, coupled into n1 by xcfc and held by xcff, so one minimum MIM moves n1 by
* ~1/30 of itself. s swings ~0.1 V, so s and the fine drains are held at vss: the same DC on and off, hence no
* current in either state; the drain resistors shrink with the bit for a ~5 ns re-bias tau after a bit turns off.
* Bit j is 2^j units, one instance with m=.
xcfc n1 s sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5  $ coupling: sets the fine range
xcff s vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21  $ fixed: large beside the ~0.6 pF of switched units, for a near-linear fine code
xrs s vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xif0 f0 fb0 vdd vss dco_inv m=1
xgf0 fb0 fg0 vdd vss dco_inv m=1
xuf0 s fd0 fg0 vss dco_funit m=1
xrf0 fd0 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xif1 f1 fb1 vdd vss dco_inv m=1
xgf1 fb1 fg1 vdd vss dco_inv m=1
xuf1 s fd1 fg1 vss dco_funit m=2
xrf1 fd1 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xif2 f2 fb2 vdd vss dco_inv m=1
xgf2 fb2 fg2 vdd vss dco_inv m=1
xuf2 s fd2 fg2 vss dco_funit m=4
xrf2 fd2 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xif3 f3 fb3 vdd vss dco_inv m=1
xgf3 fb3 fg3 vdd vss dco_inv m=1
xuf3 s fd3 fg3 vss dco_funit m=8
xrf3 fd3 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xif4 f4 fb4 vdd vss dco_inv m=1
xgf4 fb4 fg4 vdd vss dco_inv m=1
xuf4 s fd4 fg4 vss dco_funit m=16
xrf4 fd4 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xif5 f5 fb5 vdd vss dco_inv m=1
xgf5 fb5 fg5 vdd vss dco_inv m=1
xuf5 s fd5 fg5 vss dco_funit m=32
xrf5 fd5 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.35
xif6 f6 fb6 vdd vss dco_inv m=1
xgf6 fb6 fg6 vdd vss dco_inv m=1
xuf6 s fd6 fg6 vss dco_funit m=64
xrf6 fd6 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.7
xif7 f7 fb7 vdd vss dco_inv m=1
xgf7 fb7 fg7 vdd vss dco_inv m=1
xuf7 s fd7 fg7 vss dco_funit m=128
xrf7 fd7 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.85
.ends
