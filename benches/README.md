# Bench decks

Plain ngspice decks of the block benches, in fixed sections: include, options, sources, the block and its loads,
analysis, measures. The bench script (`sulvo/benches/NAME.py`) fills each `@field@` (code sources, stop times,
corner values; `sulvo.spice.template`) and runs the deck in its own folder under signoff. `make deck-NAME
CORNER=C` writes every deck the bench would run at that corner into `build/decks/NAME-C`, without running it.
