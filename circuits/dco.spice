* dco: three-stage ring DCO, 9-bit coarse bank of one unit cell and 8-bit fine bank, every bit spread over the three
* ring nodes (the fine bank through a MIM-divided sub-node at each); ckv buffered from n3. A 1 switches capacitance
* in: f falls as a code rises.

* unit inverter of the bank drivers; a bit's driver is m copies, so each switch sees the same drive
.subckt dco_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 mult=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
.ends

* coarse unit: 2.9 x 2.9 um MIM (~18.7 fF) into an LVT switch, Ron ~0.72 kOhm: Ron*C ~13.5 ps. An off cell holds
* ~2-3 fF whatever its MIM (drain, resistor body), so the unit sets the bank's switched share and so the range: fmax
* at ss, 1.71 V, -40 C over fmin at ff, 1.89 V, -40 C must exceed 2. The MIM top plate is the ring node, the bottom
* plate the drain. Each cell has its own drain resistor into its bit's bias node b, so every cell of every bit sees
* the same drain network and switches the same capacitance (one resistor shared by a bit's cells left bit 0 ~1 %
* heavier a cell than the upper bits, and a binary carry adds such errors 255 times).
* Devices carry m=1 so an instance's m= reaches them.
.subckt dco_cunit node d g b vss
xc node d sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 m=1
xs d g vss vss sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 m=1 mult=1
xr d b vss sky130_fd_pr__res_xhigh_po w=0.35 l=62 m=1  $ ~450 kOhm: its loss is ~0.3 mS on a node of 170 off cells; its body puts ~1 fF on d
cw d vss 0.5f m=1  $ switch drain up to the bottom plate: ~2.5 um of li/met1/met2 at 0.2 fF/um
.ends

* fine unit: minimum MIM (~2.6 fF) into one LVT switch at l = 0.45, about the coarse switch scaled by the
* capacitance (1.1/0.15 um for 18.7 fF): Ron*C ~13 ps, near the coarse unit's, so both banks lose the same share to
* the switch on the ring's faster edges (a 0.42/0.15 um switch, ~4 ps, let the coarse step over the fine range rise 16 %
* from code 0 to 255); one long device rather than three in series: fewer nodes in every DCO deck.
.subckt dco_funit s d g vss
xc s d sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xs d g vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
.ends

.subckt dco c0 c1 c2 c3 c4 c5 c6 c7 c8 f0 f1 f2 f3 f4 f5 f6 f7 ckv vdd vss
* ring at l = 0.15 (at l = 0.3 an earlier ring ran at 670 MHz). The three stages and their loads are alike, so a
* farad moves the period the same on any node at every code (probes 0.354-0.356 ps/fF on each node at ff_hot); a
* fine bank on a lightly loaded node saw up to 3.6 x a coarse node's sensitivity as the ring slowed. n 23 / p 46 um:
* fmax >= 1000 MHz at ss, 1.71 V, -40 C with ~6 % to spare, fmin <= 500 MHz with ~8 % at ff, 1.89 V, -40 C (at 1.89 V
* the ring runs faster cold than hot), and the gain to start at code 0 on 1.455 V at ss_cold (the regulator's low
* limit) against the off cells' resistor loss.
xpr1 n1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=46 l=0.15 ad=13.34 as=13.34 pd=92.58 ps=92.58  $ p twice n for mid-supply switching
xnr1 n1 n3 vss vss sky130_fd_pr__nfet_01v8 w=23 l=0.15 ad=6.67 as=6.67 pd=46.58 ps=46.58
xpr2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=46 l=0.15 ad=13.34 as=13.34 pd=92.58 ps=92.58
xnr2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=23 l=0.15 ad=6.67 as=6.67 pd=46.58 ps=46.58
xpr3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=46 l=0.15 ad=13.34 as=13.34 pd=92.58 ps=92.58
xnr3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=23 l=0.15 ad=6.67 as=6.67 pd=46.58 ps=46.58
* output buffer: a small first stage loads n3 little (~1 % of its load); the second gives < 100 ps edges into ~25 fF
xpb1 nb n3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb1 nb n3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpb2 ckv nb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnb2 ckv nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* wire: each node runs over its third of the bank, ~170 cells at a 3.74 um pitch (MIM + 0.84 um capm space), 636 um
* of met3/met4 at 0.2 fF/um, plus ~100 um between the stages. n1 runs over the vdd strap and n2, n3 over vss: the
* same load at the ring frequency, and the supply ramp pulls n1 up apart from the others, which starts the alike
* ring at once (all three to vss, it sat at mid-supply for ~10 ns at ss_cold, 511/255)
cw_n1 n1 vdd 147f
cw_n2 n2 vss 147f
cw_n3 n3 vss 147f

* Coarse bank: bit j is 2^j unit cells spread over n1, n2 and n3 as evenly as the count allows, split so that at each
* carry 2^j - 1 -> 2^j each node total moves by one cell at most (counts n1/n2/n3 below); each part is one instance
* with m=. The gate driver is 2^j unit inverters, so every cell sees the same switch drive (a shared small driver let
* the large bits' off gates follow their drains: carries of the wrong sign). Off drains sit at vdd/2 from a divider
* of the bit's own, fed by its inverted control cb: when the bit is on, cb is at 0 V and the divider and its drains
* carry no current, so nothing loads the ring; nothing returns to a ring node. Dividers shrink with the bit for a
* re-bias tau of <= ~22 ns after a bit turns off (cell resistor plus 2^j x the divider's Thevenin, up to ~1.2 MOhm a
* cell, on ~18 fF).
* bit 0: 1 cell (1/0/0); divider ~108 kOhm a side (res_high_po w 0.35, l 107.7: a linear model, where res_xhigh_po's
* body is a voltage-dependent expression the solver re-evaluates), as for bits 1-4
xic0 c0 cb0 vdd vss dco_inv m=1
xgc0 cb0 cg0 vdd vss dco_inv m=1
xra0 cb0 pc0 vss sky130_fd_pr__res_high_po w=0.35 l=107.7
xrb0 pc0 vss vss sky130_fd_pr__res_high_po w=0.35 l=107.7
xu01 n1 dc01 cg0 pc0 vss dco_cunit m=1
* bit 1: 2 cells (0/1/1)
xic1 c1 cb1 vdd vss dco_inv m=1
xgc1 cb1 cg1 vdd vss dco_inv m=2
xra1 cb1 pc1 vss sky130_fd_pr__res_high_po w=0.35 l=107.7
xrb1 pc1 vss vss sky130_fd_pr__res_high_po w=0.35 l=107.7
xu12 n2 dc12 cg1 pc1 vss dco_cunit m=1
xu13 n3 dc13 cg1 pc1 vss dco_cunit m=1
* bit 2: 4 cells (1/1/2)
xic2 c2 cb2 vdd vss dco_inv m=1
xgc2 cb2 cg2 vdd vss dco_inv m=4
xra2 cb2 pc2 vss sky130_fd_pr__res_high_po w=0.35 l=107.7
xrb2 pc2 vss vss sky130_fd_pr__res_high_po w=0.35 l=107.7
xu21 n1 dc21 cg2 pc2 vss dco_cunit m=1
xu22 n2 dc22 cg2 pc2 vss dco_cunit m=1
xu23 n3 dc23 cg2 pc2 vss dco_cunit m=2
* bit 3: 8 cells (3/3/2)
xic3 c3 cb3 vdd vss dco_inv m=1
xgc3 cb3 cg3 vdd vss dco_inv m=8
xra3 cb3 pc3 vss sky130_fd_pr__res_high_po w=0.35 l=107.7
xrb3 pc3 vss vss sky130_fd_pr__res_high_po w=0.35 l=107.7
xu31 n1 dc31 cg3 pc3 vss dco_cunit m=3
xu32 n2 dc32 cg3 pc3 vss dco_cunit m=3
xu33 n3 dc33 cg3 pc3 vss dco_cunit m=2
* bit 4: 16 cells (5/5/6)
xic4 c4 cb4 vdd vss dco_inv m=1
xgc4 cb4 cg4 vdd vss dco_inv m=16
xra4 cb4 pc4 vss sky130_fd_pr__res_high_po w=0.35 l=107.7
xrb4 pc4 vss vss sky130_fd_pr__res_high_po w=0.35 l=107.7
xu41 n1 dc41 cg4 pc4 vss dco_cunit m=5
xu42 n2 dc42 cg4 pc4 vss dco_cunit m=5
xu43 n3 dc43 cg4 pc4 vss dco_cunit m=6
* bit 5: 32 cells (11/11/10); ~54 kOhm (l 53.2)
xic5 c5 cb5 vdd vss dco_inv m=2
xgc5 cb5 cg5 vdd vss dco_inv m=32
xra5 cb5 pc5 vss sky130_fd_pr__res_high_po w=0.35 l=53.2
xrb5 pc5 vss vss sky130_fd_pr__res_high_po w=0.35 l=53.2
xu51 n1 dc51 cg5 pc5 vss dco_cunit m=11
xu52 n2 dc52 cg5 pc5 vss dco_cunit m=11
xu53 n3 dc53 cg5 pc5 vss dco_cunit m=10
* bit 6: 64 cells (21/21/22); ~27 kOhm (l 26.2)
xic6 c6 cb6 vdd vss dco_inv m=4
xgc6 cb6 cg6 vdd vss dco_inv m=64
xra6 cb6 pc6 vss sky130_fd_pr__res_high_po w=0.35 l=26.2
xrb6 pc6 vss vss sky130_fd_pr__res_high_po w=0.35 l=26.2
xu61 n1 dc61 cg6 pc6 vss dco_cunit m=21
xu62 n2 dc62 cg6 pc6 vss dco_cunit m=21
xu63 n3 dc63 cg6 pc6 vss dco_cunit m=22
* bit 7: 128 cells (43/43/42); ~12.6 kOhm (w 0.69, l 25.6)
xic7 c7 cb7 vdd vss dco_inv m=8
xgc7 cb7 cg7 vdd vss dco_inv m=128
xra7 cb7 pc7 vss sky130_fd_pr__res_high_po w=0.69 l=25.6
xrb7 pc7 vss vss sky130_fd_pr__res_high_po w=0.69 l=25.6
xu71 n1 dc71 cg7 pc7 vss dco_cunit m=43
xu72 n2 dc72 cg7 pc7 vss dco_cunit m=43
xu73 n3 dc73 cg7 pc7 vss dco_cunit m=42
* bit 8: 256 cells (85/85/86); ~6.5 kOhm (w 1.41, l 27.2); its divider draws 140 uA while the bit is off
xic8 c8 cb8 vdd vss dco_inv m=16
xgc8 cb8 cg8 vdd vss dco_inv m=256
xra8 cb8 pc8 vss sky130_fd_pr__res_high_po w=1.41 l=27.2
xrb8 pc8 vss vss sky130_fd_pr__res_high_po w=1.41 l=27.2
xu81 n1 dc81 cg8 pc8 vss dco_cunit m=85
xu82 n2 dc82 cg8 pc8 vss dco_cunit m=85
xu83 n3 dc83 cg8 pc8 vss dco_cunit m=86

* Fine bank: each ring node has a sub-node s1..s3, coupled in by xcfc and held by xcff, so one fine unit moves its
* node by ~1/20 of itself; a fine bit's units are spread over the three as the coarse bits' cells are. All 255
* units are two coarse cells' worth on the same nodes: each coarse step is half the fine range at every code.
* xcff is eighteen 2.7 um MIMs, near the coarse unit, so the divider tracks the small unit over the cap corners (a
* 1 um MIM moves +31 / -25 % at ss_cold / ff_hot against +19 / -17 % for 2.7 um, and a single 12 um xcff let the
* ratio move -6 / +9 %). s swings ~0.4 V, so s and the fine drains are held at vss: the same DC on and off, hence
* no current in either state; the drain resistors shrink with the bit for a ~5 ns re-bias tau after a bit turns
* off. Each part is one instance with m=.
xcfc1 n1 s1 sky130_fd_pr__cap_mim_m3_1 w=7.87 l=7.87  $ coupling: sets the fine range
xcff1 s1 vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 m=18  $ fixed: ~290 fF against a node's ~220 fF of switched units, for a near-linear fine code
xrs1 s1 vss vss sky130_fd_pr__res_high_po w=0.35 l=107.7
xcfc2 n2 s2 sky130_fd_pr__cap_mim_m3_1 w=7.87 l=7.87
xcff2 s2 vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 m=18
xrs2 s2 vss vss sky130_fd_pr__res_high_po w=0.35 l=107.7
xcfc3 n3 s3 sky130_fd_pr__cap_mim_m3_1 w=7.87 l=7.87
xcff3 s3 vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 m=18
xrs3 s3 vss vss sky130_fd_pr__res_high_po w=0.35 l=107.7
* fine bit 0: 1 unit (1/0/0)
xif0 f0 fb0 vdd vss dco_inv m=1
xgf0 fb0 fg0 vdd vss dco_inv m=1
xuf01 s1 fd01 fg0 vss dco_funit m=1
xrf01 fd01 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
* fine bit 1: 2 units, bit 2: 4 units, all on s1 (with bit 0: the smallest steps on one sub-node)
xif1 f1 fb1 vdd vss dco_inv m=1
xgf1 fb1 fg1 vdd vss dco_inv m=1
xuf11 s1 fd11 fg1 vss dco_funit m=2
xrf11 fd11 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xif2 f2 fb2 vdd vss dco_inv m=1
xgf2 fb2 fg2 vdd vss dco_inv m=1
xuf21 s1 fd21 fg2 vss dco_funit m=4
xrf21 fd21 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
* fine bit 3: 8 units (1/4/3)
xif3 f3 fb3 vdd vss dco_inv m=1
xgf3 fb3 fg3 vdd vss dco_inv m=1
xuf31 s1 fd31 fg3 vss dco_funit m=1
xrf31 fd31 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xuf32 s2 fd32 fg3 vss dco_funit m=4
xrf32 fd32 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xuf33 s3 fd33 fg3 vss dco_funit m=3
xrf33 fd33 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
* fine bit 4: 16 units (5/5/6)
xif4 f4 fb4 vdd vss dco_inv m=1
xgf4 fb4 fg4 vdd vss dco_inv m=1
xuf41 s1 fd41 fg4 vss dco_funit m=5
xrf41 fd41 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xuf42 s2 fd42 fg4 vss dco_funit m=5
xrf42 fd42 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xuf43 s3 fd43 fg4 vss dco_funit m=6
xrf43 fd43 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
* fine bit 5: 32 units (11/11/10)
xif5 f5 fb5 vdd vss dco_inv m=1
xgf5 fb5 fg5 vdd vss dco_inv m=1
xuf51 s1 fd51 fg5 vss dco_funit m=11
xrf51 fd51 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.35
xuf52 s2 fd52 fg5 vss dco_funit m=11
xrf52 fd52 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.35
xuf53 s3 fd53 fg5 vss dco_funit m=10
xrf53 fd53 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.35
* fine bit 6: 64 units (21/21/22)
xif6 f6 fb6 vdd vss dco_inv m=1
xgf6 fb6 fg6 vdd vss dco_inv m=1
xuf61 s1 fd61 fg6 vss dco_funit m=21
xrf61 fd61 vss vss sky130_fd_pr__res_high_po w=0.35 l=26.2
xuf62 s2 fd62 fg6 vss dco_funit m=21
xrf62 fd62 vss vss sky130_fd_pr__res_high_po w=0.35 l=26.2
xuf63 s3 fd63 fg6 vss dco_funit m=22
xrf63 fd63 vss vss sky130_fd_pr__res_high_po w=0.35 l=26.2
* fine bit 7: 128 units (43/43/42)
xif7 f7 fb7 vdd vss dco_inv m=1
xgf7 fb7 fg7 vdd vss dco_inv m=1
xuf71 s1 fd71 fg7 vss dco_funit m=43
xrf71 fd71 vss vss sky130_fd_pr__res_high_po w=0.35 l=12.5
xuf72 s2 fd72 fg7 vss dco_funit m=43
xrf72 fd72 vss vss sky130_fd_pr__res_high_po w=0.35 l=12.5
xuf73 s3 fd73 fg7 vss dco_funit m=42
xrf73 fd73 vss vss sky130_fd_pr__res_high_po w=0.35 l=12.5
.ends
