* dco: three-stage ring DCO, 9-bit coarse MIM bank on n2 and n3, 8-bit fine bank on a MIM-divided
* sub-node of n1; ckv buffered from n3. A 1 switches capacitance in: f falls as a code rises.
.subckt dco c0 c1 c2 c3 c4 c5 c6 c7 c8 f0 f1 f2 f3 f4 f5 f6 f7 ckv vdd vss
* ring at l = 0.15: at l = 0.3 it ran at 670 MHz with the banks' minimum load (fmax row 1000 MHz)
xpr1 n1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ n1 carries the fine divider (~0.25 pF)
xnr1 n1 n3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpr2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ p twice n for mid-supply switching
xnr2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpr3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnr3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* output buffer: a small first stage loads n3 little; the second gives < 100 ps edges into ~25 fF
xpb1 nb n3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb1 nb n3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpb2 ckv nb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnb2 ckv nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw_n1 n1 vss 10f  $ ~50 um of met2/met3 along the bank at 0.2 fF/um
cw_n2 n2 vss 10f  $ ~50 um of met2/met3 along the bank at 0.2 fF/um
cw_n3 n3 vss 10f  $ ~50 um of met2/met3 along the bank at 0.2 fF/um
* Coarse bank: bit j is 2^j copies of one cell, a MIM into a minimum LVT switch to vss (Ron*C ~ 10 ps, estimated),
* split evenly over n2 and n3 (bit 0 on n2), which swing alike, so the binary weights hold; n1 carries
* the fine divider, whose node sensitivity differs by ~30 %, and no coarse cells. Each cell group's
* drain sits at its node's mean (vdd/2) through 100 kOhm: an off drain follows the node and stays within
* the rails. Each bit enters through two inverters; the second drives the switch gates.
* coarse bit 0: 1 cells
xpdc0a cb0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndc0a cb0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdc0b cg0 cb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndc0b cg0 cb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc02 n2 cd02 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xsc02 cd02 cg0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrc02 cd02 n2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
* coarse bit 1: 2 cells
xpdc1a cb1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndc1a cb1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdc1b cg1 cb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndc1b cg1 cb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc12 n2 cd12 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xsc12 cd12 cg1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrc12 cd12 n2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xcc13 n3 cd13 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xsc13 cd13 cg1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrc13 cd13 n3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
* coarse bit 2: 4 cells
xpdc2a cb2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndc2a cb2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdc2b cg2 cb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndc2b cg2 cb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc22 n2 cd22 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2 mult=2
xsc22 cd22 cg2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xrc22 cd22 n2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xcc23 n3 cd23 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2 mult=2
xsc23 cd23 cg2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xrc23 cd23 n3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
* coarse bit 3: 8 cells
xpdc3a cb3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndc3a cb3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdc3b cg3 cb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndc3b cg3 cb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc32 n2 cd32 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=4 mult=4
xsc32 cd32 cg3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xrc32 cd32 n2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xcc33 n3 cd33 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=4 mult=4
xsc33 cd33 cg3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xrc33 cd33 n3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
* coarse bit 4: 16 cells
xpdc4a cb4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndc4a cb4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdc4b cg4 cb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndc4b cg4 cb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc42 n2 cd42 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=8 mult=8
xsc42 cd42 cg4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xrc42 cd42 n2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xcc43 n3 cd43 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=8 mult=8
xsc43 cd43 cg4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xrc43 cd43 n3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
* coarse bit 5: 32 cells
xpdc5a cb5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndc5a cb5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdc5b cg5 cb5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndc5b cg5 cb5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcc52 n2 cd52 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=16 mult=16
xsc52 cd52 cg5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xrc52 cd52 n2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xcc53 n3 cd53 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=16 mult=16
xsc53 cd53 cg5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xrc53 cd53 n3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
* coarse bit 6: 64 cells
xpdc6a cb6 c6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndc6a cb6 c6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdc6b cg6 cb6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndc6b cg6 cb6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcc62 n2 cd62 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=32 mult=32
xsc62 cd62 cg6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32
xrc62 cd62 n2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xcc63 n3 cd63 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=32 mult=32
xsc63 cd63 cg6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32
xrc63 cd63 n3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
* coarse bit 7: 128 cells
xpdc7a cb7 c7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndc7a cb7 c7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdc7b cg7 cb7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndc7b cg7 cb7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcc72 n2 cd72 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=64 mult=64
xsc72 cd72 cg7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64
xrc72 cd72 n2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xcc73 n3 cd73 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=64 mult=64
xsc73 cd73 cg7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64
xrc73 cd73 n3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
* coarse bit 8: 256 cells
xpdc8a cb8 c8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndc8a cb8 c8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdc8b cg8 cb8 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndc8b cg8 cb8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcc82 n2 cd82 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=128 mult=128
xsc82 cd82 cg8 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128 mult=128
xrc82 cd82 n2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xcc83 n3 cd83 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=128 mult=128
xsc83 cd83 cg8 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128 mult=128
xrc83 cd83 n3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
* Fine bank: units on sub-node s, coupled into n1 by xcfc and held by xcff, so one minimum MIM moves n1 by
* ~1/30 of itself (k^2 with k = Cc/(Cc + Cs) ~ 0.18). s swings ~0.1 V, so s and the fine drains are held at vss
* through 100 kOhm: the same DC on and off, hence no bias transient after a fine-code change.
* Bit j is 2^j unit copies; bits 4-7 are drawn as 1, 2, 4, 8 segments of 16 units.
xcfc n1 s sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ coupling: sets the fine range
xcff s vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9  $ fixed: large beside the 0.6 pF of switched units, for a near-linear fine code
xrs s vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xpdf0a fb0 f0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndf0a fb0 f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdf0b fg0 fb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndf0b fg0 fb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcf0 s fd0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xsf0 fd0 fg0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf0 fd0 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xpdf1a fb1 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndf1a fb1 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdf1b fg1 fb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndf1b fg1 fb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcf1 s fd1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mult=2
xsf1 fd1 fg1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xrf1 fd1 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xpdf2a fb2 f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndf2a fb2 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdf2b fg2 fb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndf2b fg2 fb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcf2 s fd2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mult=4
xsf2 fd2 fg2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xrf2 fd2 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xpdf3a fb3 f3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndf3a fb3 f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdf3b fg3 fb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndf3b fg3 fb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcf3 s fd3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8
xsf3 fd3 fg3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xrf3 fd3 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xpdf4a fb4 f4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndf4a fb4 f4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdf4b fg4 fb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndf4b fg4 fb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcf4 s fd4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xsf4 fd4 fg4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xrf4 fd4 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xpdf5a fb5 f5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndf5a fb5 f5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdf5b fg5 fb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndf5b fg5 fb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcf5 s fd5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 mult=32
xsf5 fd5 fg5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32
xrf5 fd5 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xpdf6a fb6 f6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndf6a fb6 f6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdf6b fg6 fb6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndf6b fg6 fb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcf6 s fd6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=64 mult=64
xsf6 fd6 fg6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64
xrf6 fd6 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
xpdf7a fb7 f7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndf7a fb7 f7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdf7b fg7 fb7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndf7b fg7 fb7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcf7 s fd7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=128 mult=128
xsf7 fd7 fg7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128 mult=128
xrf7 fd7 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.7
.ends
