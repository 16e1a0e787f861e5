"""The DCO's range at one crossing of supply, temperature and corner: its slowest and fastest codes in the whole analog
top (the dco_top bench's deck and measure), for `make dco-crossings`, which runs every crossing of 1.71-1.89 V and
-40-125 C at the three corners' transistors and passives."""

from sulvo import spice
from sulvo.benches import dco_top
from sulvo.characterise.dco import COARSE_MAX, FINE_MAX, START

SLOW_RUN = 190e-9          # code 511/255: the ramp, ~10 ns of start-up and 32 periods at 185 MHz (ss, 1.71 V)
FAST_RUN = START + 40e-9   # code 0/0: every bank drain recovers from power-up first, then 32 periods at >= 800 MHz


def main():
    spice.figure("fmin_mhz", dco_top.held_frequency("top_slowest", COARSE_MAX, FINE_MAX, dco_top.MODULUS,
                                                    SLOW_RUN) / 1e6)
    spice.figure("fmax_mhz", dco_top.held_frequency("top_fastest", 0, 0, 20, FAST_RUN) / 1e6)  # N = 20: 1000 MHz


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as err:
        raise SystemExit(f"dco_crossings study failed: {err}")
