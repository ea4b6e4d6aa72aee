# Drawn column: precharge, sense amplifier and write driver

layout/column.py draws the three column cells with klayout.db, each one bit-cell pitch wide (3.04 um) and stacked under the array's foot: write driver, precharge, sense amplifier. Their x positions are the array's own (array7t.column_origins()), so BL and BLB run straight down on Metal2 at 0.76 and 2.28 um, and SL and SLB continue at the same x below the precharge. DL comes up from the bottom on Metal3 at the column's middle, and the control lines and rails are Metal1 across each cell's full width. tests/test_column_pitch.py holds every column pin at the x of the array's foot label of the same name, and fails when the middle tie column is made 0.41 um wider.

| Cell | Size | Drawn as |
|---|---|---|
| wdriver | 3.04 x 4.76 um | pull-downs as two fingers a side, mirrored about the middle, each bitline's drain shared by its two fingers; sizes are constants at the top of its drawing code |
| precharge | 3.04 x 4.42 um | mirror image about the middle; each 0.8 um isolation device is two 0.4 um fingers with SL between them |
| senseamp | 3.04 x 15.14 um | input pair and pMOS loads as cross-quads (A B over B A), in two bands that share their gate poly; under them the output latch's two NAND2 gates as mirror images, each with its sense input at the foot of the nMOS stack, then XNtail and XNo, the SAE line, and XPo in its own well at the bottom |

Every cell is DRC clean in the kit's deck and matches its schematic in LVS (signoff/column.toml, with the array).

## Sense nodes

A cross-coupled row needs one crossing, so within a row SL and SLB are point images of each other rather than mirror images. SL takes the outer tracks on the input pair and SLB on the loads, and two small pads balance the couplings of nets that move while the latch decides. A pad of the tail node beside SLB (SENSEAMP_TAIL_MIRROR, 0.33 um) and one of VDD beside SL (SENSEAMP_VDD_MIRROR, 0.72 um, the least Metal2 area allows) are each set by one constant. Without them the first compact drawing had an offset of +9.3 mV with no mismatch, because the tail coupled 0.33 fF to SL and 0.17 fF to SLB. The pads were not changed for the NAND latch.

The sense_node_cap bench (signoff/column.toml) gives each node's total capacitance, wire, junction and gate, with the precharge's isolation gates on it. It measures each node with a small-signal source while the other is held, with the output latch in each state, and averages the two states. Q is driven and does not feed the latch, so the bench picks each state with 100 kohm from a source on the latch's node rst and a nodeset on rst and set, and every run checks Q, rst and set at its operating point. With the hold alone the operating point sat at the latch's balance point (rst 0.45 V, set 0.51 V at tt).

In each NAND the sense-node nMOS sits at the foot of the series stack, its source on VSS, and the cross (feedback) nMOS on the output, so that the input's channel and its gate load on the sense node do not depend on the latch state. With the input at the top of the stack (commit 8b5f7db) its load followed the cross nMOS: each state alone was unbalanced by about 2.5 % (4.0 % on the schematic), and the offset with no mismatch was +7.27 / -7.58 mV from Q = 0 / Q = 1 at tt (+12.58 / -12.58 mV on the schematic), which failed test_offset_follows_a_shifted_bitline (no-mismatch offset under 10 mV). Each state alone is now unbalanced by about 0.15 %.

| Figure | tt | ss | ff |
|---|---|---|---|
| SL / SLB, Q = 0 | 12.67 / 12.65 fF | 12.67 / 12.65 fF | 12.68 / 12.65 fF |
| SL / SLB, Q = 1 | 12.65 / 12.66 fF | 12.65 / 12.67 fF | 12.66 / 12.68 fF |
| Relative difference, Q = 0 / Q = 1 | 0.159 / 0.134 % | 0.139 / 0.114 % | 0.179 / 0.154 % |
| Relative difference, mean of the states (row, at most 1 %) | 0.013 % | 0.012 % | 0.013 % |
| Offset with no mismatch from Q = 0 / Q = 1 | -1.17 / +0.55 mV | -0.70 / +0.23 mV | -1.64 / +1.02 mV |
| Offset mean (row, within 1.5 mV) | -0.31 mV | -0.23 mV | -0.31 mV |

These are from `signoff run signoff/column.toml` on the cells of commit 5c1d1c9. On the schematic cell (`signoff sim signoff/column.toml sa_offset_mean --corner tt --schematic`) the offset from Q = 0 and Q = 1 is -1.33 and +1.48 mV at tt, mean +0.08 mV.

## Output latch

The latch is two NAND2 gates on the sense nodes: the NAND on SL (XPr, XNr, output rst) on the left and the NAND on SLB (XPs, XNs, output set) on the right, drawn as mirror images about the middle so that SL and SLB carry the same gates. The lower band's gates run along a jog to the NAND inputs.

p+ diffusion must stay 0.31 um inside the cell's sides (NW.c, with the well running to the edge), which leaves 2.42 um, and the four pMOS at L = 0.2 um need 2.62 um in one row. They take two rows: an input row (VDD, input gate, output) with one piece a side, and a cross row (output, cross gate, shared VDD, cross gate, output). The nMOS row lies under them, one piece a side, with VSS at the cell's side, input gate, series node, cross gate and output, the two outputs facing each other 0.30 um apart in the middle. Each input gate steps out past the ends of the cross row and runs straight down into the nMOS row; each cross gate jogs outward under the cross row to its nMOS. Turning the row round this way, rather than crossing the two gates, keeps every gate on poly. set and rst are joined on two Metal1 tracks between the cross row and the nMOS row, set's above rst's, each ending on a poly pad of the other NAND's cross gate; the pad on rst's gate reaches in toward the middle so that rst's track ends 0.18 um short of set's line from its nMOS drain. The tracks never meet, so the cross-coupling needs no second metal.

The lower well's n+ ties sit at both sides above the input row, in notches of the pSD, which must stay 0.30 um from every pMOS gate (pSD.i). rst goes down on Metal2 from its nMOS drain to a poly pad under XNo, on the gate shared by XNo and XPo. XNo stands beside XNtail, with the substrate tie abutted to its source. XPo has its own well under the SAE line, with a VDD rail and its well tie, and its Q drain joins XNo's on a Metal2 lane that turns to the Q pin at the middle. The cell is still 15.14 um tall; the bottom well stops 0.44 um above the bottom edge, 0.13 um more than the frame needs.

## Mismatch and leakage

`signoff sim signoff/dattwin.toml offset --corner tt --samples 30` on the extracted cell of commit 5c1d1c9 gives an offset sigma of 5.55 mV, within the row's 12 mV. The samples run from -9.75 to +11.25 mV with a mean of -0.65 mV. The bench always starts from Q = 0; with the input at the top of the stack the mean was +7.57 mV (sigma 5.59 mV).

`signoff sim signoff/dattwin.toml leakage --corner ff` on the same cell gives 2.21 nA per stored bit against the row's 2.5 nA. The sixteen sense amplifiers draw 29.95 nA, 1.87 nA each (29.2 nA with the input at the top of the stack). The ratioed latch drawn before the NAND latch drew 5.84 nA each and missed the row at 2.67 nA per bit.

## Extracted wire

Each cell's extraction, summed over every capacitor on the net (Magic's netlist, before the couplings under 50 aF go to ground):

| Cell | Net and capacitance |
|---|---|
| senseamp | SL 3.56, SLB 3.56, tail 1.98, rst 1.71, Q 0.90, set 0.92, SAE 0.61 fF |
| precharge | BL 0.71, BLB 0.71, SL 0.44, SLB 0.44, PCHB 1.60, ISOB 1.33 fF |
| wdriver | BL 0.90, BLB 0.99, DL 1.03, WEN 1.21, foot 1.00, dlb 0.67 fF |

## Wells and read energy

The frame lets wells run the full width and join the neighbouring columns' wells, so that pMOS can sit close under the sense nodes. An earlier cell that kept its well 0.35 um from the sides needed 21.16 um and raised the read energy by 0.20 pJ. The 0.6 um gap under the middle tie column, where the wells of columns 7 and 8 stop, is less than the kit's 0.62 um well spacing, so the macro's top level must fill it with n-well. The read energy has not been run on this cell.

## Problems met

- The first sense amplifier's LVS stopped with "magic had not finished after 3 minutes". A Metal1 jog drawn the wrong way round was the cause, found by running Magic on the cell by hand and removing shapes.
- ngspice ignores an .ic on a node that does not exist without a word, so the offset benches' lines on the old latch's node zero would have left the previous Q unset. They now name rst and set.
- In the sense_node_cap bench, `<` inside a `let` expression is read as an input redirection; the checks use `gt`.
