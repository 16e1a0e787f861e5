"""Divider bench at the loop's rates: 10/11 at 500 MHz and 20/21 at 1000 MHz, p stepped every period, clock from a
pulse through two inverters (rows divider_loop_rate_errors and _checked; the p register's hold between loads)."""

from concurrent.futures import ThreadPoolExecutor

from sulvo.benches import divider


def decks():
    return divider.loop_rate_decks()


def main():
    with ThreadPoolExecutor(max_workers=2) as pool:   # the two rates side by side, a pre-run and its run each
        results = list(pool.map(lambda rate: divider.loop_rate(*rate), divider.LOOP_RATES))
    divider.loop_rate_figures(results)


if __name__ == "__main__":
    main()
