* refbuf: reference buffer, 50 MHz square from a 50 ohm source with 1 ns edges to a sharp ckref,
* and cklogic = ckref inverted for the logic (it acts on the reference's falling edge).
.subckt refbuf ref_in ckref cklogic vdd vss
* first stage: small input gate for the 50 ohm source, large enough to keep its own edge ~40 ps
xp_in ckb ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2:1 p/n for a mid-rail threshold
xn_in ckb ref_in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output stage: drives bbpd (tail + 4 precharge gates), dzd (2 clock gates), the logic pin and xp_l/xn_l, ~30 fF
xp_o ckref ckb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ fan-out ~2.5 from the first stage
xn_o ckref ckb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cklogic: one inverter into the logic's clock pin (inverter 1/2 um)
xp_l cklogic ckref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 3 um of gate only
xn_l cklogic ckref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_ckref ckref vss 6f  $ ~30 um of met1/met2 to bbpd, dzd and the logic at 0.2 fF/um
.ends
