"""Supply power of every analog block at 1000 MHz, tt: the whole analog top with the DCO on the code nearest
1000 MHz, the divider at N = 20 and the output path into 200 fF; the codes are held as the logic would hold them.
Decks: benches/dco_codes.sp (the scan), benches/top_held.sp."""

import numpy as np

from sulvo import measure, spice
from sulvo.characterise import dco

F_TARGET = 1000e6
T_RUN = 60e-9         # the 20 ns means of supply power agree within 0.03 % from 20 ns on (tt run to 100 ns)
T_AVERAGE = 40e-9     # the last two reference cycles: a whole number of reference and DCO-divider periods
SCAN_CODES = (0, 48, 60, 62, 63, 127)   # each holds every bank bit of the one before


def pick_coarse():
    """Coarse code for 1000 MHz at mid fine, from the period interpolated over a scan (near linear in code).
    Each scan code only adds bank bits to the one before, so no off drain waits to recover (the ascending
    0-128 scan in 16s and 32s spent 180 of its 300 ns on those waits); 63-127 bracket 1000 MHz at tt, which
    falls at the 63/64 carry."""
    codes = np.array(SCAN_CODES)
    freq = dco.frequencies([(c, 128) for c in codes], "power_scan")
    if not freq.min() < F_TARGET < freq.max():
        raise spice.SimError(f"1000 MHz is outside the scanned {freq.min() / 1e6:.0f}-{freq.max() / 1e6:.0f} MHz")
    return int(round(np.interp(1 / F_TARGET, 1 / freq, codes)))


DTC_CODE = (16, 64)    # the DTC's coarse and fine code in the held-code top: mid-range


def deck(coarse, vdd, fine=128, modulus=20, stop=T_RUN):
    """The whole analog top from a supply ramp, its codes held: the DCO at coarse/fine, the divider at modulus, the
    DTC at DTC_CODE and the post-divider at /1."""
    dtc_coarse, dtc_fine = DTC_CODE
    bits = {f"c{i}": (coarse >> i) & 1 for i in range(9)} | {f"f{i}": (fine >> i) & 1 for i in range(8)}
    bits |= {f"p{i}": (modulus >> i) & 1 for i in range(5)} | {f"dc{i}": (dtc_coarse >> i) & 1 for i in range(5)}
    bits |= {f"df{i}": (dtc_fine >> i) & 1 for i in range(7)} | {"s0": 0, "s1": 0}
    held = f"* held: DCO {coarse}/{fine}, N = {modulus}, DTC {dtc_coarse}/{dtc_fine}, post-divider /1\n"
    return held + spice.template("top_held", header=spice.env("SIGNOFF_HEADER"), cells=spice.env("SIGNOFF_NETLIST"),
                                 top=spice.ROOT / "circuits/sulvo_analog.spice", stop=f"{stop:.4e}",
                                 **{n: f"{vdd * b:g}" for n, b in bits.items()})


NOMINAL_COARSE = 63    # the code the scan picks at tt


def decks():
    """The scan, and the power deck at NOMINAL_COARSE (main() takes the code from the scan's result)."""
    scan = [(c, 128) for c in SCAN_CODES]
    return [("power_scan", dco.deck(scan, "power_scan")[0]),
            ("power", f"* coarse {NOMINAL_COARSE}: nominal, not from the scan\n" + deck(NOMINAL_COARSE, spice.vdd()))]


def main():
    vdd = spice.vdd()
    coarse = pick_coarse()
    spice.run("power", deck(coarse, vdd))
    t, w = spice.waves(spice.folder() / "top_held.txt", ["ckv", "i_vdd"])
    window = t >= T_RUN - T_AVERAGE
    edges = measure.crossings(t[window], w["ckv"][window], vdd / 2, "rise")
    current = np.trapezoid(w["i_vdd"][window], t[window]) / T_AVERAGE  # source current: negative when supplying
    spice.figure("coarse", coarse)
    spice.figure("f_mhz", measure.frequency(edges) / 1e6)
    spice.figure("total_mw", -current * vdd * 1e3)


if __name__ == "__main__":
    main()
