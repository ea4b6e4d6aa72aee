@@generated@@
# Dattwin datasheet

Dattwin is a 16 x 16 SRAM macro on IHP SG13G2 for an SoC that scales its supply from 1.08 to
1.32 V. Each bit cell is a 6T cell with one extra pMOS that ties its storage node to the cell in
the paired row, after "A Dependable SRAM with 7T/14T Memory Cells" (Fujiwara et al., IEICE
Transactions on Electronics, 2009). With CTRL low the macro holds sixteen 16-bit words in 7T
cells. With CTRL high, rows 2k and 2k+1 form one 14T bit, which is read through both wordlines
in high-speed mode or through row 2k+1 alone in dependable mode.

The bit-cell array and the column circuits (precharge, sense amplifier and write driver) are
drawn, and every bench that holds them simulates their capacitance-only extraction. The row
decoder and the control are schematics with estimated wire loads. Each figure below is tagged
by what was simulated: "extracted" when the bench holds a drawn block, "schematic" when it
holds none,
and "model" when it comes from the SystemVerilog model or its benches, the self-test's
included. The self-test's flow figures are "extracted" too: they time the sequencer's routed
layout with its extracted wiring.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | A rising edge starts one access. |
| A0-A3 | in | Word address, set up before the rising edge. A0 is ignored in the 14T modes. |
| D0-D15 | in | Write data, set up before the rising edge and held until CLK falls. |
| WE | in | 1 writes, 0 reads. |
| CTRL | in | 1 pairs the rows (14T modes). Must be low at power-up. |
| HSM | in | 1 selects high-speed mode while CTRL is 1. |
| Q0-Q15 | out | Read data, held through later writes until the next read completes. |
| VDD, VSS | supply | 1.08 to 1.32 V, 0 to 70 C. |

The access times and read energies below hold with each Q loaded by one sg13g2_inv_1 input
and 10 fF. A heavier load adds its own charge to every read in which a Q rises, and slows Q's
edge. In the energy figures eight of the sixteen outputs rise on each read, so every fF more on
each Q adds about 12 fJ to a read at 1.2 V.

## Modes

| Mode | CTRL | HSM | Words | Address | Rows read | Rows written |
|---|---|---|---|---|---|---|
| Normal | 0 | x | 16 | A3-A0 | row A | row A |
| High-speed | 1 | 1 | 8 | A3-A1 | 2k and 2k+1 | 2k and 2k+1 |
| Dependable | 1 | 0 | 8 | A3-A1 | 2k+1 | 2k and 2k+1 |

The ties of pair k turn on only after the pair's first write with CTRL high, and all ties turn
off while CTRL is low, so a pair never ties two rows that hold different bits. Until its first
14T write, a pair reads as row 2k+1 in dependable mode and is undefined in high-speed mode.
Data written in a 14T mode reads back from both rows in normal mode.

## Timing

| Rule | Value |
|---|---|
| Clock period | 10 ns or more |
| CLK high, CLK low | 2 ns or more each |
| D hold | until CLK falls, on a write |
| Mode change | CTRL and HSM change only with one idle cycle before and after |

An idle cycle has no rising CLK edge. Every rising edge starts an access, so the clock must be
stopped around a change of CTRL or HSM. A change during a read would move the wordline from
one row to the other while the bitline is discharged. The read access time is in the results
below and, per mode and supply, in the model's curves.

## Self-test

A production tester reaches the macro through rtl/march_bist.sv, which sits between the SoC
and the macro's A, D and WE. While TEST is high it runs March C- over the 16 words (CTRL low)
or the 8 pairs (CTRL high), one operation a cycle, compares each read at the next rising edge
and ends with DONE, PASS and a saturating 8-bit count of the reads that missed. CTRL and HSM
must not change while TEST is high.

| Port | Direction | Function |
|---|---|---|
| CLK, RST_N | in | the macro's clock; asynchronous reset, active low |
| TEST | in | 1 runs the test and hands A, D and WE to the sequencer |
| CTRL | in | the macro's CTRL, which picks 16 words or 8 pairs |
| A[3:0], D[15:0], WE | in | the SoC's functional inputs, passed through while TEST is low |
| MEM_Q[15:0] | in | the macro's Q |
| MEM_A[3:0], MEM_D[15:0], MEM_WE | out | to the macro's A, D and WE |
| DONE, PASS, FAIL_COUNT[7:0] | out | end of the test, no miss, reads that missed |

An open tie passes March C- in every mode, because the 14T writes raise both rows. The screen
for it belongs to the shortened-wordline screen of later work.

## Results

@@runs@@

signoff prints a row as "met on the schematic" while any block in its bench is undrawn, which
is every row here, and the Netlist column gives what the bench simulated.

@@results@@

@@energy@@

@@leakage@@

## Corners, mismatch and crossings

These runs are longer than CI allows and are kept in the corners record.

@@corners@@

## Model

model/dattwin.sv is the macro's timed, real-number view for the SoC's simulations. Its access
time per mode is the sum of two alpha-power stages, CLK to SAE and SAE to Q, fitted at 1.08,
1.2 and 1.32 V at every corner. Its bit-error rate follows 0.5 erfc((V - mu) / (s sqrt 2)),
with mu and s fitted to the cell's margins under mismatch near their failure.

@@model@@

## Curves

@@curves@@

## Layout

The bit cell is 3.04 x 3.225 um, and the array with its three columns of substrate and well
ties and its wordline pads is 51.8 x 52.3 um. Each wordline has a Metal3 strap tied to its
poly at both ends and in the middle tie column, which puts the Elmore delay from its port to
the worst pass gate at 2.4 ps. The column cells are one bit-cell pitch wide: write driver
3.04 x 4.76 um, precharge 3.04 x 4.42 um and sense amplifier 3.04 x 15.14 um.
@@area@@

@@layout@@
