# Bitline speedup of the drawn array

The array's own row (hs_bitline_speedup in signoff/array7t.toml) comes from bench/array_bitline.sp. It holds the whole array, drives WLA0 and WLB0 through sg13g2_buf_8 (its 8.96 um pull-up is the nearest kit buffer to rowdec's 10 um wordline pull-up), holds the other wordlines low through sg13g2_buf_4, and loads all 16 bitline pairs with a precharge, senseamp and write driver. A normal read of row 0 is followed by a high-speed read of pair 0, and the figure is the lower speedup of columns 0 and 15.

| Netlist | Corner | Normal / high-speed delay, column 15 | speedup_pct |
|---|---|---|---|
| schematic array, no wire loads | tt, 0 C | 24.3 / 14.1 ps | 42.0 % |
| extracted array | tt, 0 C | 47.7 / 25.9 ps | 45.7 % |

Both rows were run with `signoff sim signoff/array7t.toml array_bitline --corner tt` (the first with `--schematic`, before the GDS existed). The whole run of signoff/array7t.toml gave 45.1 to 47.8 % over tt, ss and ff at 0 and 70 C.

Three things were seen while the bench was written, and none of them is a failure:

- After a read of 0, the write driver's foot node on that bitline recovers only by subthreshold current, so the bitlines are still 2.4 to 2.7 mV apart after 0.9 ns of precharge at ff, 70 C. The bench precharges for 0.9 ns and checks that the bitlines are within 5 mV before each read. At the 10 ns cycle this has long settled.
- PCHB rising couples both bitlines about 45 mV above VDD on the schematic array. The extracted bitline capacitance makes this smaller.
- The senseamp's output latch has an operating point at mid-supply when nothing sets Q, so the bench sets every Q low by .ic.

The row stays in signoff/pending: the column blocks that load the bitlines are not drawn, so signoff counts the row as schematic although the array itself is extracted.
