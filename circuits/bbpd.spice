* bbpd: bang-bang phase detector. StrongARM clocked by ckref's rising edge compares inverted ckfb with a
* 2/3-vdd poly-R reference; a NAND SR latch holds early (1 = ckfb rose before ckref) until the next ckref rise.
.subckt bbpd ckref ckfb early vdd vss
* 2/3-vdd reference (8.5 uA): 0.3 V more overdrive than vdd/2 keeps the decision fast at ss_cold;
* the MIM holds it against the comparator's kickback (RC ~10 ns)
xr_top vdd vref vss sky130_fd_pr__res_xhigh_po w=0.35 l=9.5 $ ~70 kohm at 2 kohm/sq
xr_bot vref vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=19 $ ~140 kohm: vref = 2/3 vdd
xc_ref vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ ~200 fF, kickback step of a few mV
* ckfb enters through one inverter (keeps kickback off ckfb), compared on the other side of the pair;
* its delay about cancels the comparator's aperture, so early flips near zero offset at every corner
xp_d1 fbb ckfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small: its delay into the 2 um gate sets the zero
xn_d1 fbb ckfb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_d1 fbb vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ ~4.5 fF trims the zero (~10 ps per um^2)
* StrongARM: tail, input pair, cross-coupled pair, precharge
xn_tail tail ckref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast start of integration after ckref
xn_inp dp vref tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fbb slews ~15 mV/ps: ~10 mV of Vt mismatch is < 1 ps
xn_inn dn fbb tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_lp outn outp dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, small for speed
xn_ln outp outn dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_lp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_ln outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_ron outn ckref vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge: 10 ns of ckref low is plenty
xp_rop outp ckref vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp_rdp dp ckref vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharges the pair's drains: no memory between cycles
xp_rdn dn ckref vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* SR latch of two NAND2, outn/outp on the same pin of each gate so the comparator sees equal loads
xp_s1 q outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp_s2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn_s1 q outn ns vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xn_s2 ns qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp_r1 qb outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp_r2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn_r1 qb outp nr vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xn_r2 nr q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* output driver into the logic's input
xp_o early qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ early = not qb = q
xn_o early qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
