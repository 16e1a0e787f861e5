"""DCO at its slowest code in the whole analog top: ckv with every load the IP puts on it (divider at N = 10,
retime flop and DTC, corrector, post-divider, output buffer into 200 fF), from a supply ramp with the codes held.
Deck: benches/top_held.sp (through the power bench's deck())."""

from sulvo import measure, spice
from sulvo.benches import power
from sulvo.characterise.dco import COARSE_MAX, FINE_MAX

MODULUS = 10          # 500 MHz from 50 MHz: the divider as at the range's low end
PERIODS = 16          # the figure's mean; the 16 before it must agree
SETTLED = 1e-3        # share: at 511/255 every bank switch is on, so no drain recovers and the ring settles in ~10 ns
T_RUN = 85e-9         # the ramp's 5 ns, ~10 ns of start-up and 32 periods at 460 MHz (70 ns)


def held_frequency(name, coarse, fine, modulus, stop):
    """ckv's mean frequency (Hz) over its last PERIODS periods in the top held at coarse/fine, once settled."""
    vdd = spice.vdd()
    spice.run(name, power.deck(coarse, vdd, fine=fine, modulus=modulus, stop=stop))
    t, w = spice.waves(spice.folder() / "top_held.txt", ["ckv", "i_vdd"])
    try:
        return measure.settled_frequency(measure.crossings(t, w["ckv"], vdd / 2, "rise"), PERIODS, SETTLED)
    except ValueError as err:
        raise spice.SimError(f"{name}: ckv at {coarse}/{fine}: {err}")


def decks():
    return [("dco_top", power.deck(COARSE_MAX, spice.vdd(), fine=FINE_MAX, modulus=MODULUS, stop=T_RUN))]


def main():
    spice.figure("fmin_mhz", held_frequency("dco_top", COARSE_MAX, FINE_MAX, MODULUS, T_RUN) / 1e6)


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as err:
        raise SystemExit(f"dco_top bench failed: {err}")
