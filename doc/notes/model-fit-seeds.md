# Model fit: the mismatch seed goes ahead of signoff's header

The model's read and write fits need ten mismatch samples of one cell inside a single signoff run, so each of their decks sets its own seed. The first trial put `.option seed=1001` (and 1002, and so on) after `.include $SIGNOFF_HEADER`, as planned. Seeds 1001 and 1002 then gave the same SNM to the last digit (164.415 mV at tt, 0.5 V), which is the value of the header's own seed 1. ngspice prints "Multiple 'option seed=val|random' found!" and keeps the first seed of a deck.

## Fix

tools/model_fit.py writes each fit deck's `.option seed` before the header include, so the fit's seed is the first one and wins. The seeds are fixed and written down in FIT_SEEDS (1001 to 1010). With this order seeds 1001 and 1002 read 168.4 and 143.4 mV, and a deck with seed 1002 placed first reads the same 143.4 mV as a deck with seed 1002 alone. The warning stays in each fit deck's log.

## Samples of make model

signoff sim runs no nominal deck beside mismatch samples and takes no single sample (`--samples 0, or 2 or more`), so make model asks for two. Sample 1 runs the access-stage fit on that sample's mismatch, and sample 2 runs the read and write fits, whose decks each set their own seed. The committed access parameters therefore belong to signoff's sample 1 of each corner, not to a mismatch-free netlist. The model bench's sample 1 uses the same header and reproduces that stage fit.
