# Bench decks

Plain ngspice decks of the block benches, in fixed sections: include, options, sources, the block and its loads,
analysis, measures. The bench script (`sulvo/benches/NAME.py`) fills each `@field@` (code sources, stop times,
corner values; `sulvo.spice.template`) and runs the deck in its own folder under signoff. `make deck-NAME
CORNER=C` writes every deck the bench would run at that corner into `build/decks/NAME-C` with a header that holds
the kit's models at that corner and a `.spiceinit` beside them, so each deck runs there with plain `ngspice -b`
(decks that follow an earlier run take the nominal values they name; the dcc bench's corrected decks need
`SIGNOFF_DUTY_IN=0.4` or `0.6` set; without it, its uncorrected run's).

| deck | bench (and who else runs it) |
|---|---|
| `dco_codes.sp` | `dco`; the power bench's scan, the model, loop and spur benches' DCO tables, the noise part's kicks |
| `divider_dco.sp`, `divider_pulse.sp` | `divider`; the pulse deck is also the model bench's retime run |
| `divider_restart.sp` | `divider` (printed figures, no row): refbuf, mmd, retime, bbpd and dzd, four restarts timed as the logic makes them |
| `dtc_codes.sp`, `dtc_codes_retimed.sp` | `dtc` (code delays; the retimed deck drives it from the flop, `--drawn`); the loop, model and spur benches' DTC tables |
| `dtc_step.sp` | code steps (`dtc_step`, run by the dtc bench) |
| `detector_sweep.sp` | `detector`; the loop, model and spur benches' detector window |
| `dcc_loop.sp`, `dcc_hold.sp`, `dcc_ratios.sp` | `dcc` (corrected, held at its preset); the divided ratios (`dcc_ratios`) |
| `postdiv_ratios.sp` | `postdiv` |
| `top_held.sp` | `power`, `dco_top` (the whole analog top, its codes held) |
