"""Behavioural DCO for fast loop runs (bench code, never the product): its period is linear in its codes, fitted
to the transistor DCO at the corner, and a d_osc keeps its phase exact. The loop's other blocks stay transistors;
the output path (DCC, post-divider, output buffer), which only loads the DCO, is left out.
(A behavioural divider as a second d_cosim instance crashed ngspice 45: one process holds one such model.)"""

import numpy as np

from sulvo import spice


def fit_period(codes, freqs):
    """Least-squares T = t0 + tc*coarse + tf*fine (s) over measured (coarse, fine) points."""
    codes = np.asarray(codes, float)
    a = np.column_stack([np.ones(len(codes)), codes[:, 0], codes[:, 1]])
    coef, *_ = np.linalg.lstsq(a, 1 / np.asarray(freqs, float), rcond=None)
    return coef


def subcircuits(t0, tc, tf):
    """Text of dco_standin and sulvo_analog_standin (same ports as sulvo_analog)."""
    periods = np.arange(0.80, 2.6001, 0.01)  # ns; 10 ps points keep d_osc's linear interpolation of 1/T at 2e-8
    cntl = " ".join(f"{p:.3f}" for p in periods)
    freq = " ".join(f"{1e9 / p:.7e}" for p in periods)
    cbits = " + ".join(f"{2**i}*u(v(c{i})-{{vdd/2}})" for i in range(9))
    fbits = " + ".join(f"{2**i}*u(v(f{i})-{{vdd/2}})" for i in range(8))
    codes = " ".join([f"c{i}" for i in range(9)] + [f"f{i}" for i in range(8)])
    ports = " ".join([codes] + [f"p{i}" for i in range(5)] + [f"dc{i}" for i in range(5)] + [f"df{i}" for i in range(7)])
    return f"""
.subckt dco_standin {codes} ckv ckv_d vdd vss
bperiod period vss v = {t0 * 1e9:.6f} + {tc * 1e9:.6e}*({cbits}) + {tf * 1e9:.6e}*({fbits})
rperiod period vss 1meg
aosc period ckv_d dco_osc
.model dco_osc d_osc(cntl_array=[{cntl}] freq_array=[{freq}] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
adac [ckv_d] [ckv_raw] dco_dac
.model dco_dac dac_bridge(out_low=0 out_high={{vdd}} t_rise=60p t_fall=60p)
xp1 ckv_b ckv_raw vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 ckv_b ckv_raw vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 ckv ckv_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2 ckv ckv_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

.subckt sulvo_analog_standin ref_in {ports} s0 s1 restart ckref cklogic early dz_out dz_sign ckv ckdiv ckfb clk_out vdd vss
xrefbuf ref_in ckref cklogic vdd vss refbuf
xdco {codes} ckv ckv_d vdd vss dco_standin
xmmd ckv p0 p1 p2 p3 p4 ckref restart ckdiv vdd vss mmd
xretime ckdiv ckv ckdiv_rt vdd vss retime
xdtc ckdiv_rt dc0 dc1 dc2 dc3 dc4 df0 df1 df2 df3 df4 df5 df6 ckfb vdd vss dtc
xbbpd ckref ckfb early vdd vss bbpd
xdzd ckref ckfb restart dz_out dz_sign vdd vss dzd
* no output path: it loads only the DCO, here behavioural, and cost 31 % of the run's CPU (a 3.2-cycle
* open-loop run at tt: 195 -> 136 s; feedback edges 8 ps earlier from the lighter ckv, a fixed offset)
rclk_out clk_out vss 1k
cw_ckv ckv vss 6f
cw_ckdiv_rt ckdiv_rt vss 2f
cw_ckfb ckfb vss 4f
cw_ckref ckref vss 4f
cw_restart restart vss 4f
.ends
"""


def fit_residual(codes, freqs, coef):
    """Fitted minus measured period (s) at each measured (coarse, fine) point."""
    codes = np.asarray(codes, float)
    if codes.ndim != 2 or len(codes) != len(freqs):
        raise ValueError(f"{len(codes)} code pairs for {len(freqs)} frequencies")
    return coef[0] + coef[1] * codes[:, 0] + coef[2] * codes[:, 1] - 1 / np.asarray(freqs, float)
