* d_cosim smoke deck: sulvo_cosim.so driven by a 50 MHz logic clock and PWL detector outputs.
* Run from a folder holding preset.hex (tests/rtl/cosim_smoke.hex) one level below build/cosim.
vdd vdd 0 1.8

* Logic clock (inverted reference): rising edges at 10 ns + k*20 ns; reset released at 75 ns, after four
* edges (the DTC map's stages fill), so the edge at 90 ns is logic cycle 0. Detector outputs change 10 ns
* before the edge that reads them.
vckl  ckl  0 pulse(0 1.8 10n 100p 100p 9.9n 20n)
vrst  rstn 0 pwl(0 0 75n 0 75.1n 1.8)
vearl early 0 pwl(0 0 80n 0 80.1n 1.8 300n 1.8 300.1n 0)
vdz   dz   0 pwl(0 0 240n 0 240.1n 1.8 360n 1.8 360.1n 0)
vsign sign 0 pwl(0 0 240n 0 240.1n 1.8 300n 1.8 300.1n 0)

* vlnggen's shim takes each port MSB first, ports in its own order: din[4:0]; dcoarse[8:0], dout[28:0].
aadc [sign dz early rstn ckl] [d_sign d_dz d_early d_rstn d_ckl] adc1
alogic [d_sign d_dz d_early d_rstn d_ckl]
+ [d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+  d_restart d_fa d_lol d_lock d_df6 d_df5 d_df4 d_df3 d_df2 d_df1 d_df0 d_dc4 d_dc3 d_dc2 d_dc1 d_dc0
+  d_p4 d_p3 d_p2 d_p1 d_p0 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0] logic
adac [d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+  d_restart d_fa d_lol d_lock d_df6 d_df5 d_df4 d_df3 d_df2 d_df1 d_df0 d_dc4 d_dc3 d_dc2 d_dc1 d_dc0
+  d_p4 d_p3 d_p2 d_p1 d_p0 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0]
+ [c8 c7 c6 c5 c4 c3 c2 c1 c0 restart fa lol lock df6 df5 df4 df3 df2 df1 df0 dc4 dc3 dc2 dc1 dc0
+  p4 p3 p2 p1 p0 f7 f6 f5 f4 f3 f2 f1 f0] dac1

.model adc1 adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model dac1 dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.model logic d_cosim(simulation="../sulvo_cosim.so" delay=500p)   $ about a flop's clock-to-output

.tran 0.1n 500n

.control
set wr_singlescale
run
let coarse = v(c8)/1.8*256 + v(c7)/1.8*128 + v(c6)/1.8*64 + v(c5)/1.8*32 + v(c4)/1.8*16 + v(c3)/1.8*8 + v(c2)/1.8*4 + v(c1)/1.8*2 + v(c0)/1.8
let fine = v(f7)/1.8*128 + v(f6)/1.8*64 + v(f5)/1.8*32 + v(f4)/1.8*16 + v(f3)/1.8*8 + v(f2)/1.8*4 + v(f1)/1.8*2 + v(f0)/1.8
let p = v(p4)/1.8*16 + v(p3)/1.8*8 + v(p2)/1.8*4 + v(p1)/1.8*2 + v(p0)/1.8
let dc = v(dc4)/1.8*16 + v(dc3)/1.8*8 + v(dc2)/1.8*4 + v(dc1)/1.8*2 + v(dc0)/1.8
let df = v(df6)/1.8*64 + v(df5)/1.8*32 + v(df4)/1.8*16 + v(df3)/1.8*8 + v(df2)/1.8*4 + v(df1)/1.8*2 + v(df0)/1.8
let flags = v(lock)/1.8*4 + v(lol)/1.8*2 + v(fa)/1.8
* one sample before the first clock edge (presets), then 5 ns after each logic edge
let cycle = -1
while cycle < 20
  if cycle < 0
    let tsample = 5n
  else
    let tsample = 95n + cycle*20n
  end
  meas tran s_coarse find coarse at=$&tsample
  meas tran s_fine find fine at=$&tsample
  meas tran s_p find p at=$&tsample
  meas tran s_dc find dc at=$&tsample
  meas tran s_df find df at=$&tsample
  meas tran s_flags find flags at=$&tsample
  echo "sample $&cycle coarse $&s_coarse fine $&s_fine p $&s_p dc $&s_dc df $&s_df flags $&s_flags"
  let cycle = cycle + 1
end
.endc
.end
