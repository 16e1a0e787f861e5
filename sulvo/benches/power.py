"""Supply power of every analog block at 1000 MHz, tt: the whole analog top with the DCO on the code nearest
1000 MHz, the divider at N = 20 and the output path into 200 fF; the codes are held as the logic would hold them."""

import numpy as np

from sulvo import measure, spice
from sulvo.benches import dco

F_TARGET = 1000e6
T_RUN = 60e-9         # the 20 ns means of supply power agree within 0.03 % from 20 ns on (tt run to 100 ns)
T_AVERAGE = 40e-9     # the last two reference cycles: a whole number of reference and DCO-divider periods
SCAN_CODES = (0, 32, 48, 56, 60, 124)   # each holds every bank bit of the one before


def pick_coarse():
    """Coarse code for 1000 MHz at mid fine, from the period interpolated over a scan (near linear in code).
    Each scan code only adds bank bits to the one before, so no off drain waits to recover (the ascending
    0-128 scan in 16s and 32s spent 180 of its 300 ns on those waits); 56-60 bracket 1000 MHz at tt."""
    codes = np.array(SCAN_CODES)
    freq = dco.frequencies([(c, 128) for c in codes], "power_scan")
    if not freq.min() < F_TARGET < freq.max():
        raise spice.SimError(f"1000 MHz is outside the scanned {freq.min() / 1e6:.0f}-{freq.max() / 1e6:.0f} MHz")
    return int(round(np.interp(1 / F_TARGET, 1 / freq, codes)))


def deck(coarse, vdd):
    bits = {f"c{i}": (coarse >> i) & 1 for i in range(9)} | {f"f{i}": (128 >> i) & 1 for i in range(8)}
    bits |= {f"p{i}": (20 >> i) & 1 for i in range(5)} | {f"dc{i}": (16 >> i) & 1 for i in range(5)}
    bits |= {f"df{i}": (64 >> i) & 1 for i in range(7)} | {"s0": 0, "s1": 0}
    sources = "\n".join(f"v{n} {n} 0 {vdd * b:g}" for n, b in bits.items())
    ports = " ".join([f"c{i}" for i in range(9)] + [f"f{i}" for i in range(8)] + [f"p{i}" for i in range(5)]
                     + [f"dc{i}" for i in range(5)] + [f"df{i}" for i in range(7)])
    return f"""{spice.preamble("circuits/sulvo_analog.spice")}
* the supply ramps from 0 over 5 ns: every node starts from the all-off point and the ring starts on the
* ramp (an .ic on one ring node is no operating point of the ring)
vdd vdd 0 pwl(0 0 5n {{vdd}})
vref ref_src 0 pulse(0 {{vdd}} 8.5n 1n 1n 9n 20n)
rref ref_src ref_in 50
cpad ref_in 0 1p
{sources}
xtop ref_in {ports} s0 s1 ckref cklogic early dz_out dz_sign ckv ckdiv ckfb clk_out vdd 0 sulvo_analog
cload clk_out 0 200f
xlogic_clock cklogic 0 vdd 0 logic_clock_load
.subckt logic_clock_load a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
.option klu
.save v(ckv) v(clk_out) i(vdd)
.tran 20p {T_RUN:.4e} 0 20p
.control
set wr_singlescale
run
wrdata power.txt v(ckv) i(vdd)
.endc
"""


def main():
    vdd = spice.vdd()
    coarse = pick_coarse()
    spice.run("power", deck(coarse, vdd))
    t, w = spice.waves(spice.folder() / "power.txt", ["ckv", "i_vdd"])
    window = t >= T_RUN - T_AVERAGE
    edges = measure.crossings(t[window], w["ckv"][window], vdd / 2, "rise")
    current = np.trapezoid(w["i_vdd"][window], t[window]) / T_AVERAGE  # source current: negative when supplying
    spice.figure("coarse", coarse)
    spice.figure("f_mhz", measure.frequency(edges) / 1e6)
    spice.figure("total_mw", -current * vdd * 1e3)


if __name__ == "__main__":
    main()
