# Read energy of the first cut: 3.18 pJ against 3 pJ

The energy bench writes a word and its inverse to two rows, then reads them alternately, so
every Q bit toggles on every read. The figure is the mean energy drawn from the macro's supply
over the four timed read cycles, with one zero-volt probe per block group in the top netlist.

## What was measured

`signoff sim signoff/dattwin.toml energy --corner tt` (schematic, tt, 1.2 V, 27 C):

| Block group | Energy per read |
|---|---|
| columns (precharge, sense amplifier, write driver) | 1.55 pJ |
| ctrl | 1.21 pJ |
| rowdec | 0.42 pJ |
| array (cell supply only) | 0.0003 pJ |
| whole macro | 3.18 pJ |

The array's own supply carries almost nothing, because the bitline charge that a read removes
is put back through the precharge devices, which sit in the column group.

## Where it goes, by estimate

These are hand estimates from the measured waveforms, not separate runs.

- Sense amplifier: each sense node carries about 17 fF (mostly the 1 um2 input gate of the
  other side), one node swings fully and both dip by about 0.5 V as the latch starts, about
  0.6 pJ over 16 columns. The input pair area is set by the offset target.
- Q outputs: 16 outputs, each with 10 fF and a kit inverter as load, all toggling, about 0.3 pJ.
- Bitlines: the wordline stays on until about 90 ps after SAE, and the bitline swings about
  0.6 V at tt, about 0.25 pJ over 16 columns.
- ctrl: six flip-flops clocked on every access, the delay cells, and the PCHB, SAE and ISOB lines
  (about 60, 65 and 40 fF).

## Next steps

The miss is 6 %. The late tap fires with 520 mV of bitline split at tt, where 150 mV at sf,
1.08 V, 0 C is the requirement (406 mV there now), so a shorter wordline pulse at the typical
corner is the first lever. A narrower SAE and ISOB drive and fewer delay cells in ctrl come next.
No attempt on the limit has been made yet; the row stands in the pending list with its figure.

The three attempts that followed, and the 2.86 pJ that they reached, are in "Read energy: three
attempts on the specification's 3 pJ".
