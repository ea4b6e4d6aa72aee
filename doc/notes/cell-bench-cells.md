# The SNM bench and the cell file

bench/snm.sp opens the loop at all four inverter inputs, so it builds the pair from the product's own half cells and ties (bitcell7t_half, bitcell7t_tie) rather than from whole cells.

## What failed

The first run stopped with `unknown subckt: ... bitcell7t_half`. signoff supplies a block's netlist only to a deck that instantiates that block by its listed name (the last word of an X line). bitcell7t_half and bitcell7t_tie are defined in spice/bitcell7t.sp, but they are not listed cells, so the file was never included.

## Fix

The deck also instantiates one whole bitcell7t (Xspare). It is unpowered and has no connection to the pair, and it costs seven devices at zero bias. Listing the sub-subcircuits as cells would not help, since only leaf blocks are listed. bench/wtp.sp uses whole cells, so it does not need this.

Two faults in the ngspice control language showed up while writing the decks:

- `if $name eq off` does not compare strings, because it parses both sides as vectors. The loops therefore run over numbers.
- Vectors belong to the plot of the analysis that made them. Results that must outlive the next analysis are kept in `set` variables.
