# Drawn column: precharge, sense amplifier and write driver

layout/column.py draws the three column cells with klayout.db, each one bit-cell pitch wide (3.04 um) and stacked under the array's foot: write driver, precharge, sense amplifier. Their x positions are the array's own (array7t.column_origins()), so BL and BLB run straight down on Metal2 at 0.76 and 2.28 um, and SL and SLB continue at the same x below the precharge. DL comes up from the bottom on Metal3 at the column's middle, and the control lines and rails are Metal1 across each cell's full width. tests/test_column_pitch.py holds every column pin at the x of the array's foot label of the same name, and fails when the middle tie column is made 0.41 um wider.

| Cell | Size | Drawn as |
|---|---|---|
| wdriver | 3.04 x 4.76 um | pull-downs as two fingers a side, mirrored about the middle, each bitline's drain shared by its two fingers; sizes are constants at the top of its drawing code |
| precharge | 3.04 x 4.42 um | mirror image about the middle; each 0.8 um isolation device is two 0.4 um fingers with SL between them |
| senseamp | 3.04 x 15.14 um | input pair and pMOS loads as cross-quads (A B over B A), in two bands that share their gate poly, with the output latch's set devices under the lower band |

Every cell is DRC clean in the kit's deck and matches its schematic in LVS (signoff/column.toml, with the array).

## Sense nodes

A cross-coupled row needs one crossing, so within a row SL and SLB are point images of each other rather than mirror images. SL takes the outer tracks on the input pair and SLB on the loads, and two small pads balance the couplings of nets that move while the latch decides. A pad of the tail node beside SLB and one of VDD beside SL are each set by one constant. Without them the first compact drawing had an offset of +9.3 mV with no mismatch, because the tail coupled 0.33 fF to SL and 0.17 fF to SLB. The offset moves by about 3 mV for each percent of difference between the two nodes.

The sense_node_cap bench (signoff/column.toml) gives each node's total capacitance, wire, junction and gate, with the precharge's isolation gates on it. It measures each node with a small-signal source while the other is held, with the output latch in each state, and averages the two states. The latch's set and reset devices load SL and SLB differently in each state, and the offset mean averages over the same two states.

| Figure | tt | ss | ff |
|---|---|---|---|
| SL / SLB total capacitance | 12.39 / 12.38 fF | 12.41 / 12.40 fF | 12.39 / 12.38 fF |
| Relative difference (row, at most 1 %) | 0.095 % | 0.092 % | 0.096 % |
| Offset with no mismatch from Q = 0 / Q = 1 | -1.64 / +1.33 mV | -1.48 / +0.86 mV | -1.80 / +1.17 mV |
| Offset mean (row, within 1.5 mV) | -0.16 mV | -0.31 mV | -0.31 mV |

These are from `signoff run signoff/column.toml` on the cells of commit 8d05555.

On the schematic the two states give -2.4 and +4.1 mV at tt (mean +0.86 mV). The drawn latch moves the offset less with its previous state, so its mean is closer to zero.

## Extracted wire

Each cell's extraction, summed over every capacitor on the net (Magic's netlist, before the couplings under 50 aF go to ground):

| Cell | Net and capacitance |
|---|---|
| senseamp | SL 3.29, SLB 3.29, tail 2.21, Q 2.07, zero 1.52, saeb 1.44, SAE 1.24, src 0.89 fF |
| precharge | BL 0.71, BLB 0.71, SL 0.44, SLB 0.44, PCHB 1.60, ISOB 1.33 fF |
| wdriver | BL 0.90, BLB 0.99, DL 1.03, WEN 1.21, foot 1.00, dlb 0.67 fF |

## Read energy

The first drawn sense amplifier was 21.16 um tall. The frame kept the n-well 0.35 um from the cell's sides, which with the kit's 0.31 um well enclosure left p+ diffusion only 1.72 um of the width, so the output latch's pMOS needed rows of their own, and SL and SLB ran about 18 um down to the set devices' gates. With it the read energy at tt, 1.2 V rose from 2.85 to 3.086 pJ, over the specification's 3 pJ, and 0.20 pJ of the rise came from that cell alone (the same bench with a schematic sense amplifier gave 2.885 pJ). The frame now lets wells run the full width and join the neighbouring columns' wells, and the cell was drawn again with the set devices right under the cross-coupled pair. Its switching nets lost a third to a half of their wire, and the read energy is 2.981 pJ (`signoff sim signoff/dattwin.toml energy --corner tt`), 19 fJ under the limit. The 0.6 um gap under the middle tie column, where the wells of columns 7 and 8 stop, is less than the kit's 0.62 um well spacing, so the macro's top level must fill it with n-well.

## Problems met

- The first sense amplifier's LVS stopped with "magic had not finished after 3 minutes". A Metal1 jog drawn the wrong way round was the cause, found by running Magic on the cell by hand and removing shapes.
- In the first sense_node_cap bench the operating point did not keep the output latch at Q = 1 at ff, from a nodeset or from 10 kohm to a source, and `alterparam q_start = $q_level * vdd_cs` set 1 V rather than VDD, because alterparam takes only the first word. The level is now computed with let before alterparam, and 1 kohm from a source on Q picks the state. The latch's own on-devices hold Q as firmly at the bench's 10 MHz.
