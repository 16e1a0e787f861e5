* sulvo_analog: the analog blocks of the loop and the output path, wired as on the floorplan.
* Codes come from the logic (coarse c, fine f, modulus p, DTC dc/df, post-divider select s), and restart from the
* band search (restarts the divider and the dead-zone PFD on the next reference edge); wire loads are estimates.
.subckt sulvo_analog ref_in c0 c1 c2 c3 c4 c5 c6 c7 c8 f0 f1 f2 f3 f4 f5 f6 f7 p0 p1 p2 p3 p4
+ dc0 dc1 dc2 dc3 dc4 df0 df1 df2 df3 df4 df5 df6 s0 s1 restart
+ ckref cklogic early dz_out dz_sign ckv ckdiv ckfb clk_out vdd vss
xrefbuf ref_in ckref cklogic vdd vss refbuf
xdco c0 c1 c2 c3 c4 c5 c6 c7 c8 f0 f1 f2 f3 f4 f5 f6 f7 ckv vdd vss dco
xmmd ckv p0 p1 p2 p3 p4 ckref restart ckdiv vdd vss mmd
xretime ckdiv ckv ckdiv_rt vdd vss retime
xdtc ckdiv_rt dc0 dc1 dc2 dc3 dc4 df0 df1 df2 df3 df4 df5 df6 ckfb vdd vss dtc
xbbpd ckref ckfb early vdd vss bbpd
xdzd ckref ckfb restart dz_out dz_sign vdd vss dzd
xdcc ckv clk_out s0 s1 ckv_dcc vdd vss dcc
xpostdiv ckv_dcc s0 s1 ckpd vdd vss postdiv
xoutbuf ckpd clk_out vdd vss outbuf
cw_ckv ckv vss 6f        $ ~30 um from the ring to the divider and the corrector
cw_ckdiv_rt ckdiv_rt vss 2f  $ ~10 um, retime beside the DTC
cw_ckfb ckfb vss 4f      $ ~20 um to the two detectors
cw_ckref ckref vss 4f    $ ~20 um to the two detectors
cw_restart restart vss 4f  $ ~20 um from the logic's pin to the divider and the dead-zone detector
cw_ckdcc ckv_dcc vss 2f  $ ~10 um, corrector beside the post-divider
cw_ckpd ckpd vss 2f      $ ~10 um to the output buffer
.ends
