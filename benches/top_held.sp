* The whole analog top with its codes held as the logic would hold them, the output into 200 fF (power, dco_top)
* include
.include "@header@"
.include "@cells@"
.include "@top@"
* options
.option klu
* sources
* the supply ramps from 0 over 5 ns: every node starts from the all-off point and the ring starts on the
* ramp (an .ic on one ring node is no operating point of the ring)
vdd vdd 0 pwl(0 0 5n {vdd})
vref ref_src 0 pulse(0 {vdd} 8.5n 1n 1n 9n 20n)
rref ref_src ref_in 50
cpad ref_in 0 1p
* held codes (the bench's line above the deck says which): DCO coarse and fine, modulus p, DTC coarse dc and fine
* df, post-divider select s (/1)
vc0 c0 0 @c0@
vc1 c1 0 @c1@
vc2 c2 0 @c2@
vc3 c3 0 @c3@
vc4 c4 0 @c4@
vc5 c5 0 @c5@
vc6 c6 0 @c6@
vc7 c7 0 @c7@
vc8 c8 0 @c8@
vf0 f0 0 @f0@
vf1 f1 0 @f1@
vf2 f2 0 @f2@
vf3 f3 0 @f3@
vf4 f4 0 @f4@
vf5 f5 0 @f5@
vf6 f6 0 @f6@
vf7 f7 0 @f7@
vp0 p0 0 @p0@
vp1 p1 0 @p1@
vp2 p2 0 @p2@
vp3 p3 0 @p3@
vp4 p4 0 @p4@
vdc0 dc0 0 @dc0@
vdc1 dc1 0 @dc1@
vdc2 dc2 0 @dc2@
vdc3 dc3 0 @dc3@
vdc4 dc4 0 @dc4@
vdf0 df0 0 @df0@
vdf1 df1 0 @df1@
vdf2 df2 0 @df2@
vdf3 df3 0 @df3@
vdf4 df4 0 @df4@
vdf5 df5 0 @df5@
vdf6 df6 0 @df6@
vs0 s0 0 @s0@
vs1 s1 0 @s1@
* block and loads
xtop ref_in c0 c1 c2 c3 c4 c5 c6 c7 c8 f0 f1 f2 f3 f4 f5 f6 f7 p0 p1 p2 p3 p4 dc0 dc1 dc2 dc3 dc4 df0 df1 df2 df3 df4 df5 df6 s0 s1 0 ckref cklogic early dz_out dz_sign ckv ckdiv ckfb clk_out vdd 0 sulvo_analog
cload clk_out 0 200f
xlogic_clock cklogic 0 vdd 0 logic_clock_load
.subckt logic_clock_load a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
* analysis
.save v(ckv) v(clk_out) i(vdd)
* the run's length is the bench's
.tran 20p @stop@ 0 20p
* measures
.control
set wr_singlescale
run
wrdata top_held.txt v(ckv) i(vdd)
.endc

.end
