# Dattwin

Dattwin is a 16 x 16 SRAM macro on IHP SG13G2 for a wearable SoC that scales its supply.
Each bit cell is a 6T cell plus one sg13_lv pMOS that ties its storage node to the cell on
the paired row, after "A Dependable SRAM with 7T/14T Memory Cells" (Fujiwara et al.,
IEICE Transactions on Electronics, 2009, section 3.2). With CTRL low the macro holds sixteen
16-bit words in 7T cells. With CTRL high rows 2k and 2k+1 form one 14T bit, read through both
wordlines in high-speed mode or through row 2k+1 alone in dependable mode. Every circuit is
hand-written SPICE on the kit's devices and standard cells, and every figure below comes from
ngspice on those transistors. The bit-cell array and the column circuits (precharge, sense
amplifier and write driver) are drawn by KLayout scripts (layout/array7t.py, layout/column.py),
and every bench that holds them simulates their capacitance-only extraction.
For the SoC's own simulations the macro has a timed, real-number SystemVerilog model
(model/dattwin.sv) whose parameters are fitted on the transistors at every corner, and a
production tester reaches it through a March C- self-test (rtl/march_bist.sv). The datasheet,
doc/datasheet.md, collects the pins, modes, timing and every figure with what it was simulated
on and the run that made it.

```
   CLK A0-A3 D0-D15 WE                CTRL HSM
    |     |     |    |                  |   |
  +-v-----v-----v----v------------------v---v-+
  | ctrl: address flops, write-data latches,  |
  | one-shot access pulse, two sense taps     |
  +--+--------+--------+--------------+-------+
   X0-X3   WLEN WR   PCHB ISOB SAE    DL0-DL15 WEN
     |        |        |                  |
  +--v--------v--+  +--v------------------v-------------+
  | rowdec       |  | 16 x precharge and wdriver        |
  | decoder, WL  |  +-----------------------------------+
  | selector and |==> array7t, 16 x 16 7T cells         |
  | drivers, 8   |  |  WLA0-7 on rows 2k, WLB0-7 on     |
  | pair flags   |  |  rows 2k+1, CTRLB0-7 on the ties  |
  +--------------+  +-----------------------------------+
                    | 16 x senseamp with output latch   |
                    +-----------------+-----------------+
                                      Q0-Q15
```

## Results

The rows below come from one CI run, `.ci/run` on a clean clone of commit 0fb84e7 with an empty
HOME, on an 8-core machine: 54.9 minutes of wall time and 373 CPU minutes (22,201 s user and
161 s system in `make test`), over the plan's budget of 170 CPU minutes (see "CPU time of CI"
below). A 2-core machine would take about 190 minutes, an estimate from the CPU time (no 2-core
run was made), which is over the 120 minutes that CI may take there. The datasheet
(doc/datasheet.md) gives the same rows, generated from this run. The Netlist column says what
was simulated. "Extracted" means the capacitance-only extraction of every drawn block in the
bench (the array and the column cells), with the row decoder and the control as schematics,
and "schematic" means that no drawn block is in the bench.

| Row | Limit | Worst measured | Where | Netlist | Status |
|---|---|---|---|---|---|
| function_tt: checkerboard and inverse, errors, modes 0, 1, 2 | 0 | 0 in every mode | tt | extracted | met |
| function: back-to-back cycles, errors, modes 0, 1, 2 | 0 | 0 | all 15 corner and mode runs | extracted | met |
| read_access: CLK to last Q, normal mode | 5 ns | 2.16 ns | ss, 70 C | extracted | met |
| hs_bitline_speedup, on a slice of schematic cells with drawn column cells | 30 % | 45.3 % | tt, 0 C | extracted (column cells) | met |
| hs_bitline_speedup_stretch | 45 % | 45.3 % | tt, 0 C | extracted (column cells) | met (stretch) |
| hs_bitline_speedup of the drawn array (signoff/array7t.toml) | 30 % | 45.2 % | ff, 0 C | extracted | met |
| dep_read_snm, mean - 3 sigma of 30 samples | 70 mV | 142.8 mV | ff, 1.08 V, 70 C | schematic | met |
| hs_write_margin, mean - 3 sigma of 30 samples | 100 mV | 279.0 mV | sf, 1.08 V, 0 C | schematic | met |
| sa_offset_sigma, 30 samples | 12 mV | 5.90 mV | ff | extracted (column cells) | met |
| dep_column_flips, 30 samples (stretch) | 0 | 0 | tt, 0.95 V, 70 C | extracted (column cells) | met (stretch) |
| standby_leakage per stored bit, counting the array and the 16 columns (the row decoder and the control draw 1,299 nA more, so the whole macro draws 1.58 uA, 12.4 nA per stored bit) | 2.5 nA | 2.21 nA | ff, 1.32 V, 70 C | extracted | met |
| read_energy per 16-bit read, every mode (normal 2.73, high-speed 2.82, dependable 2.53 pJ) | 3 pJ | 2.82 pJ | tt, 1.2 V, high-speed mode | extracted | met |
| model_agreement: model access time against the whole macro, normal mode, 2 samples | 15 % | 3.16 % (the model fast) | fs, sample 1 | model against extracted | met |
| model_alone (the project's own row): failed checks of the model's bench | 0 | 0 | Icarus, tt parameters | model | met |
| bist_bench: failed checks of the self-test's bench around the model | 0 | 0 (26 cases) | Icarus, tt parameters | model | met |
| bist_reset: unknown outputs after reset | 0 | 0 | Icarus | model (the sequencer's RTL alone) | met |
| flow_violations: routing DRC and antenna violations | 0 | 0 | routed sequencer | extracted (the sequencer's routed wiring) | met |
| flow_setup_slack, worst of slow and fast, 5 % derate | 0 ns | 1.77 ns | slow, 1.08 V, 125 C | extracted (the sequencer's routed wiring) | met |
| flow_hold_slack, worst of slow and fast, 5 % derate | 0 ns | 0.17 ns | fast, 1.32 V, -40 C | extracted (the sequencer's routed wiring) | met |

The standby_leakage row counts what the plan defines it to count, the array and the 16
columns. A user who needs the macro's standby current takes the whole macro's 1.58 uA, not
128 times 2.21 nA. The read energy and the access times hold with each Q loaded by one
sg13g2_inv_1 input and 10 fF (see "Pins and timing").

signoff/column.toml holds each column cell to one row of the project's own, on the extracted
cells (with the drawn array for the write driver and the precharge), at tt, ss and ff. Its
limits come from the plan's budgets, not from the specification.

| Row | Limit | Worst measured | Where | Status |
|---|---|---|---|---|
| write_pull_ps: WEN at 50 % to BL below 10 % of VDD, a cell fighting, all 16 columns written | 150 ps | 256 ps (tt 153, ff 102) | ss | missed, pending |
| eq_residual_mv: BL against BLB 1 ns after PCHB falls after a full-swing write | 5 mV | 0.36 mV | ss | met |
| sa_offset_mean_mv: offset with no mismatch, mean of both previous-Q states | 1.5 mV | -0.31 mV | tt | met |
| sense_node_mismatch_pct: SL against SLB total capacitance (wire, junction and gate) | 1 % | 0.013 % | ff | met |

The write pull misses because ctrl's two NOR2 cells take about 300 ps to raise WEN across the
16 drivers at ss, and because each driver's shared foot must be discharged before its bitline
moves. The design note "Column write driver: the write pull misses its 150 ps at ss" gives the
three attempts. In the macro the bitline is below 10 % of VDD 50 ps before the wordline rises at
ss, so a write never meets the fight that the row assumes. The row stays in signoff/pending.

signoff prints a row of signoff/dattwin.toml as "met on the schematic" while any block in its
bench is undrawn, which is every row here (the row decoder and the control are schematics), and
signoff/dattwin.toml ends with SIGNOFF PASS. signoff/array7t.toml ends with SIGNOFF PASS, and
signoff/column.toml with SIGNOFF OPEN for the write pull. The planted faults fail their checks
in the same run: rowdec raising only WLB in high-speed mode fails hs_bitline_speedup, the tie
contact left out of the drawn cell fails lvs on the array, the pass gate at 0.15 um fails the
rebuilt check of the model's parameters at all five corners, and the sequencer that skips its
final read element fails bist_bench. The snm and wtp benches hold their bitlines and wordlines
with ideal sources, because the SNM and the write-trip voltage are defined at fixed bitline and
wordline levels. The sense_node_cap and wordline_load benches measure a node's capacitance
through the ideal source that drives it, for the same reason. The model's column stage drives PCHB,
ISOB, SAE and the wordline enable from ideal sources that replay the control stage's recorded
waveforms, which carry the macro's own loads and slopes. Every other bench drives its inputs through kit buffers with real edges and
loads each block with its next stage.

A read's wordline ends at the tap ahead of the early sense tap, so it falls at SAE in normal
mode and 45 ps after it in high-speed mode, and the bitline swings about 0.5 V instead of
nearly all of VDD. The row decoder gates WLEN into one enable per pair, so a read switches the
enable of one pair's two drivers in every mode, and the sense amplifier's output latch is a
set-reset pair of NAND2 gates on the sense nodes with an inverter on Q. The high-speed read is
the highest at 2.82 pJ, because its bitline still swings further (lowest 0.24 V at tt). The
design notes "Read energy: three attempts on the specification's 3 pJ" and "Read energy in
every mode: the high-speed read over 3 pJ" give the attempts.

The full checkerboard at every corner, the 300-sample mismatch runs, the supply and temperature
crossings and the cycle bench at 0.9 and 0.8 V are in "Dattwin corners, mismatch and crossings"
(doc/corners.md), on the drawn array and column. Of these only the crossings were run again on
the pair enables, the set-reset output latch and the earlier wordline end (commit f910d84), and
every case passed. The checkerboard at every corner, the 300-sample mismatch runs and the runs
below the supply range are of the circuits before that change and were not run again; every
checkerboard passed there, and at 0.8 V, under the supply range, five of the fifteen cycle runs
stopped in the simulator (design note "Cycle bench: the stop at 0.8 V").

Figures printed beside the rows, from the CI run of 0fb84e7 unless the row says otherwise.

| Figure | Value | Where |
|---|---|---|
| Wordline edge, VDD/2 to 90 %, high-speed read | 13.0 to 20.9 ps | ff 70 C to ss 70 C |
| Bitline delay to 100 mV, normal / high-speed | 49.0 / 26.8 ps at tt, 94.0 / 48.3 ps at ss | 0 C |
| Split at SAE, normal read, column 0 | 334 mV on the bitline, 254 mV on the sense nodes | sf, 1.08 V, 0 C (a scratch copy of the energy bench on the circuits of 5cc5bae, not a CI run) |
| Transistors in the macro | 3,162 (array 1,792, columns 400, rowdec 324, ctrl 646) against the plan's 3,200 | `make count` |
| Read access at tt | 1.33 to 1.38 ns | 0 and 70 C, extracted |
| Energy per read by block group: columns, ctrl, rowdec | normal 1.06, 1.18, 0.49 pJ; high-speed 1.22, 1.19, 0.41 pJ; dependable 1.06, 1.18, 0.29 pJ | tt, 1.2 V, extracted |
| Standby current: array / columns / row decoder and control / whole macro | 136 / 146 / 1,299 / 1,581 nA | ff, 1.32 V, 70 C, extracted |
| Bitline delay of the drawn array, normal / high-speed, column 15 | 52.6 / 28.7 ps | tt, 0 C, signoff/array7t.toml |
| Model access error, signed, every mode | -3.7 to +0.1 %: sample 1 is 1.0 to 3.7 % fast at every corner, sample 2 from 1.6 % fast to 0.1 % slow | model bench, every corner; the datasheet gives each |
| Model access time / whole macro, normal mode | 2.13 / 2.19 ns at ss 1.08 V, 1.34 / 1.38 ns at tt 1.2 V, 0.96 / 0.98 ns at ff 1.32 V | model bench, sample 1 |
| Read SNM with both wordlines on (the high-speed read case), lowest of 150 samples | 125.4 mV, against 150.4 mV for the dependable read | snm bench, 1.08 V, 70 C |

## Layout

The bit cell is 3.04 x 3.225 um (9.80 um2) against the plan's 2.6 x 3.2 um. The design note
"Drawn bit cell" gives its arrangement and why it is 0.44 um wider. The array, with a column of
substrate and well ties at each end and one in the middle, is 51.8 x 52.3 um with its wordline
pads, and lvs measures 2,712.3 um2. Every WLA and WLB has a Metal3 strap along its row, tied to
its poly at the port pad left of the array, in the middle tie column and on a pad right of the
array, so no pass gate is more than four cells of poly from a tie. The Elmore delay from the
port to the worst pass gate is 2.4 ps, against 19.7 ps on the poly alone (`make elmore`, from
the drawn positions, the kit's sheet and cut resistances and 0.518 fF of gate per cell). The
middle tie column's supply straps run on Metal4 to leave its Metal2 and Metal3 to the strap
contacts. The design notes "Drawn bit cell" (section Wordline strap) and "Wordline strap: the
moved supply straps doubled two bitlines" give the figures.

The column circuits are drawn by layout/column.py, one bit-cell pitch wide, at the array's own
column positions, and stacked under its foot: write driver (3.04 x 4.76 um), precharge
(3.04 x 4.42 um) and sense amplifier (3.04 x 15.14 um). The sense amplifier's input pair and
loads are cross-quads, and the total capacitance of SL and SLB (wire, junction and gate) agrees
within 0.1 %. The design note "Drawn column: precharge, sense amplifier and write driver" has
the details. tests/test_column_pitch.py holds every column pin at the x of the array's foot
label of the same name, and tests/test_array_strap.py finds every strap tie that the Elmore
figure assumes.

`make layout` draws the array and the column cells under the kit's logic rules (no SRAM rule is
relaxed), extracts them and runs signoff/array7t.toml and signoff/column.toml. The kit's
KLayout decks find no DRC error in any of the four cells, LVS matches each, and the planted
fault (tests/faults/tie_contact.patch) fails lvs on the array. The GDS files are written to
build/layout and are never committed.

The extraction (`signoff extract`, from `make extract`) of the strapped array gives each line:

| Net | Extracted, strapped | Extracted before the strap | Estimate before drawing |
|---|---|---|---|
| Bitline (BL or BLB) | 8.4 to 9.7 fF | 7.9 to 9.3 fF | 10.2 fF |
| Wordline (WLA or WLB) | 10.9 to 11.1 fF | 6.0 fF | 8.3 fF |
| CTRLB | 5.8 fF | 5.7 fF | 8.3 fF |

The strap adds about 5 fF to each wordline (Metal3 to the substrate and to the bitlines it
crosses). The benches of signoff/dattwin.toml and signoff/array7t.toml simulate the array and
the column cells from their extractions with the couplings under 50 aF moved to ground at both
ends (tools/reduce_couplings.py), because those thousands of tiny capacitors cost 40 % of a
whole-macro run and moved the access time by 0.03 ps. The design note "Extracted array: CPU
time of the whole-macro benches" has the trial. signoff/array7t.toml keeps Magic's netlist of
the array as it is, and signoff/column.toml keeps Magic's netlists of the column cells.

| One pair of rows, two cells | The whole array | Four columns, write driver at the top |
|---|---|---|
| ![one pair](doc/img/array7t_pair.png) | ![array](doc/img/array7t.png) | ![column](doc/img/column.png) |

The pictures are drawn from the GDS by tools/layout_png.py (`make layout-png`) and committed with
it.

## CPU time of CI

Each bench's CPU time in the CI runs of a7a65c6 (the model's replayed column stage and held mu,
the shorter offset search) and 0fb84e7 (the pair-enable decoder, the set-reset output latch,
the earlier wordline end of a read and the energy bench in every mode). The runs take one
thread each, so a run's wall time is its CPU time. Each figure is the run folders' time from
the deck to the last log, which also counts the netlist's parsing and the benches that print
no analysis time.

| Bench | Runs | a7a65c6 | 0fb84e7 | Longest single run, 0fb84e7 |
|---|---|---|---|---|
| pattern | 3 | 50.4 min | 66.3 min | 26.7 min (normal mode; 26.5 min of analysis) |
| cycle | 15 | 51.1 min | 67.0 min | 5.5 min |
| access | 10 | 24.8 min | 34.4 min | 4.0 min |
| energy | 1, then 3 (one a mode) | 3.4 min | 13.7 min | 4.7 min |
| array_bitline (signoff/array7t.toml) | 6 | 7.5 min | 9.0 min | 1.6 min |
| signoff/column.toml (column_write, sa_offset_mean, sense_node_cap) | 9 | 3.2 min | 3.9 min | 1.2 min |
| make model (5 corners, 2 runs each) | 10 | 15.5 min | 19.9 min | 2.6 min |
| model bench (5 corners, 2 samples) | 10 | 44.5 min | 63.3 min | 6.6 min |
| offset | 5 x 30 samples | 18.2 min | 23.3 min | |
| snm, wtp, column, bitline, leakage | | 10.0, 6.1, 4.7, 5.7 and 0.5 min | 12.1, 6.1, 6.3, 6.1 and 1.0 min | |
| flow (the sequencer's OpenROAD flow) | 1 | 1.8 min | 2.3 min | |
| bist (the self-test's bench and reset test in Icarus) | 1 | 2 s | under 1 s | |
| faults (wordline, pass gate with its make model, March skip), wall time | | 199 s | 308 s | |
| whole CI | | 272 CPU min | 373 CPU min | |

The run of 0fb84e7 is over the plan's 170 CPU minutes by 203, and its normal-mode checkerboard
took 26.7 minutes, over the plan's 15 for one run. Both stand in signoff/pending. Most of the
rise is the machine's speed that day: the snm bench, which did not change, took 21 % longer,
and the cycle bench's normal-mode run at tt, alone on the idle machine after CI, took 221.7 s
of analysis on the circuits of 0fb84e7, against 127.3 s for the circuits of a7a65c6 on the day
of that run. Run side by side, six at once on the same machine after that, the same bench took
235.6 s on the circuits of a7a65c6 and 250.4 s on those of 0fb84e7, so the new circuits cost
about 6 %. The energy bench's two new modes added about 10 minutes.

The design note "CI: the CPU budget with the drawn column" gives the trials of the budget: the
shorter offset search (kept), the column cells' parallel transistor halves merged into devices
with two fingers (0.7 % of a run, and it moved the access time by 6 ps, so it was taken out
again) and the solver settings (under 3 %). Where the time goes, about five Newton iterations a
time point at about 24 ms each, with the matrix load 84 % of a whole-macro run, leaves the
number of active cycles and the device count as the levers, and each bench already runs only
the cycles, corners, modes and samples that its rows name. The design notes "Whole-macro
benches: time points in the idle part of a cycle" and "Extracted array: CPU time of the
whole-macro benches" give the earlier trials behind each setting.

## Sign-off

The project needs the `signoff` command, which is installed on the build machine and is the
project's sign-off. It runs every bench of `signoff/dattwin.toml` at the corners and mismatch
samples that the locked limits name, and holds each figure to its limit. `signoff/array7t.toml`
holds the drawn array to DRC, LVS and its own bitline row, with the drawn column cells on its
bitlines, and `signoff/column.toml` holds the column cells to DRC, LVS and four rows of the
project's own (below). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, which CI prints.

Set up and run the main job (the whole macro writing and reading a checkerboard and its
inverse, here in dependable mode at the typical corner), then the tests:

```
make sim CORNER=tt MODE=dep
make test
```

`make test` runs the unit tests of the project's own measurements, draws the array and the
column cells and extracts them (`make gds`, `make extract`), fits the model's parameters (`make model`), and then
runs `signoff run` on each configuration in signoff/. CI (`.ci/run`) calls `make test` and fails unless each configuration gives a verdict
and none is FAIL or ERROR. `make layout` draws the array and the column cells and runs their
two configurations, `make elmore` gives the wordline's Elmore delay before and after its strap,
`make bist` runs the self-test's bench and `make flow` the sequencer's OpenROAD flow. `make
datasheet` writes doc/datasheet.md from the last sign-off runs (build/signoff, or
`SIGNOFF_RUNS=...`), the corners record and the model's parameters, and `make cell-plots` draws
the cell's butterfly and write-trip curves for it. Three longer targets sit outside CI.
`make corners` runs the checkerboard at the five locked corners in every mode, `make mc` runs
300 mismatch samples of the cell and sense-amplifier margins at every corner, and
`make -j2 crossings` runs the shortest bench of each block at the supply and temperature ends
that the locked corners leave out. Each is one `signoff sim` call over all its runs (JOBS=8 by
default) and keeps its output in `runs/`, failures too. `python3 tools/corners_report.py
runs/NAME` prints the tables of the corners record.

The machine must have ngspice 45, Magic and Netgen (which signoff runs for LVS and
extraction), Icarus Verilog (iverilog and vvp, for the model's and the self-test's benches),
OpenROAD-flow-scripts in `$FLOW_HOME` (default /opt/orfs/flow) with OpenROAD and a Yosys that
has read_slang built in, for the sequencer's flow, the IHP SG13G2 kit in
`$PDK_ROOT/ihp-sg13g2` and Python 3 with the klayout and matplotlib modules. CI installs
Icarus from Debian and the two modules from PyPI if they are missing.

## Modes

| Mode | CTRL | HSM | Words | Address | Rows on a read | Rows on a write |
|---|---|---|---|---|---|---|
| Normal | 0 | x | 16 | A3-A0 | row A | row A |
| High-speed | 1 | 1 | 8 | A3-A1 (A0 ignored) | 2k and 2k+1 | 2k and 2k+1 |
| Dependable | 1 | 0 | 8 | A3-A1 (A0 ignored) | 2k+1 | 2k and 2k+1 |

The ties of pair k turn on only after the pair's first write with CTRL high, and all ties
turn off while CTRL is low, so a pair never ties two rows that hold different bits. Until its
first 14T write a pair reads as row 2k+1 in dependable mode and is undefined in high-speed mode.
Data written in a 14T mode reads back from both rows in normal mode.

## Pins and timing

| Pin | Direction | Meaning |
|---|---|---|
| CLK | in | A rising edge starts one access. |
| A0-A3 | in | Word address, set up before the rising edge. A0 is ignored in the 14T modes. |
| D0-D15 | in | Write data, set up before the rising edge and held until CLK falls. |
| WE | in | 1 writes, 0 reads. |
| CTRL | in | 1 pairs the rows (14T modes). Must be low at power-up. |
| HSM | in | 1 selects high-speed mode while CTRL is 1. |
| Q0-Q15 | out | Read data, held through later writes until the next read completes. |
| VDD, VSS | supply | 1.08 to 1.32 V, 0 to 70 C. |

The access times and read energies hold with each Q loaded by one sg13g2_inv_1 input and
10 fF, as the whole-macro benches load it. A heavier load adds its own charge to every read in
which a Q rises, and slows Q's edge. Eight of the sixteen outputs rise on each read of the
energy bench, so every fF more on each Q adds about 12 fJ to a read at 1.2 V.

| Rule | Value |
|---|---|
| Clock period | 10 ns or more |
| CLK high, CLK low | 2 ns or more each |
| D hold | until CLK falls, on a write (the write-data latches are open while CLK is high) |
| Mode change | CTRL and HSM change only with one idle cycle before and after |

An idle cycle is a cycle with no rising CLK edge. Every rising edge starts an access (a read
when WE is low), so the clock must be stopped around a change of CTRL or HSM: a change during a
read moves the wordline from one row to the other while the bitline is discharged.

## Model

model/dattwin.sv (module dattwin) is the view that the SoC's simulations use. It stores what
the array stores (16 words in normal mode, one word per pair with the eight pair flags in the
14T modes) and follows the mode table above, so a high-speed read of a pair never written in
a 14T mode returns X. On a read, Q keeps the previous word until t_hold, the earliest that
any Q can change at that corner, is X until the access time and then holds the new word. A
write leaves Q alone. A testbench that compares Q at the next rising edge therefore sees the
word it read, and it should compare with `!==`, so that an X counts as a miss.

| Port | Type | Pins |
|---|---|---|
| CLK, WE, CTRL, HSM | logic | the pins of the same names |
| A[3:0], D[15:0] | logic | A3-A0, D15-D0 |
| Q[15:0] | logic, output | Q15-Q0 |
| vdd | real, input | the supply against VSS, in volts |

Access time per mode is the sum of two stages, each t = k V / (V - vt)^a in ns: CLK to SAE
from the control block with the loads of its outputs (late tap in normal and dependable
mode, early tap in high-speed mode, which also gives t_hold), and SAE to Q from one column of
16 cells with the extracted bitline and wordline loads. The column stage is driven by the
control stage's own recorded PCHB, ISOB and SAE and the row decoder's enable of pair 0 (EN),
edge shapes included, so that the two stages cover the macro's path from the CLK pin's buffer
to the Q pin's load. Until this was done the column stage took WLEN straight into its wordline
drivers and SAE from a sharp kit buffer, and the model was 4.5 to 11 % fast at every corner
(design note "Model: the access stages were fast at every corner"). Each is fitted through 1.08, 1.2 and
1.32 V, so the access time holds in that range only, and the model prints a warning once
when vdd lies outside it. The bit-error rate per mode and operation follows equation 1 of the
paper: 0.5 erfc((V - mu) / (s sqrt 2)) above mu and 0.5 below. mu and s come from ten
mismatch samples of the cell's margin at two low supplies near its failure (the ties-off SNM
for normal reads, the ties-on SNM for dependable reads, the SNM with both wordlines on for
high-speed reads, and the write-trip voltage for writes). Every read bit and every written bit
is inverted with that probability from a generator seeded by the parameter SEED. At 1.08 V
and above every bit-error rate is below 1e-12.

The model drives Q to X and counts a violation (`dut.violations`, with a message) for a cycle
under 10 ns, CLK high or low under 2 ns, a change of CTRL or HSM without an idle cycle before
and after it, and an unknown input at an edge. A write in such a cycle stores X.

The parameters are in model/params/CORNER.svh for tt, ss, ff, sf and fs. Compile with
`iverilog -g2012 -DDATTWIN_PARAMS='"model/params/ss.svh"' model/dattwin.sv ...` (the default
is tt). `make model` fits them at every corner in one `signoff sim` call into
build/model/params, and `make model-update` copies them into model/params after a design
change. signoff's rebuilt check holds the committed files equal to the ones just built, and
the planted fault tests/faults/pass_gate_narrow.patch (the pass gate at 0.15 um in the
schematic and the drawing) moves every corner's parameters, so it fails that check. The design
notes "Model fit: the mismatch seed goes ahead of signoff's header", "Model fit: supplies near
the failure, chosen per corner" and "Model fit: the control stage" record what the fit met on
the way. No mu lies below the lowest supply that its fit ran: where the line's zero would, a
search walks down the supply grid and holds mu at the supply where a sample fails, the mean
comes within 3 sigma of zero, or the cell stops holding its data, and the parameter file says
so in a comment (design note "Model fit: read and write mu held inside the supplies run"). make model's
params step refuses a fit that breaks this rule.

Two benches check the model. model_alone (tb/model_alone_tb.sv in Icarus, run by
tools/model_tb.py) checks the hold, X and access times of Q, a write that leaves Q alone, the
violations of a 9.5 ns cycle, a 1.5 ns CLK high and a mode change without an idle cycle, the
14T storage rules, the bit-error rate at mu and at mu + 3 sigma, and the flip rates far below
and at the nominal supply. The model bench (tools/model_bench.py) repeats the stage runs and
the access fit at its corner and sample, runs the model in Icarus at the corner's supply
(tb/model_access_tb.sv), runs its own whole macro on the extracted array from power-up (a
high-speed write of two pairs, then one timed read in each mode in which every Q bit flips),
and prints the normal-mode error as access_error_pct with the other two modes beside it, and
the signed error of each mode (signed_error_MODE_pct, negative when the model is fast).

| Curves | Picture |
|---|---|
| Access time against supply, model and transistors | ![access](doc/img/model_access.png) |
| Bit-error rate against supply, model | ![ber](doc/img/model_ber.png) |
| The mismatch samples behind the bit-error rate | ![fit](doc/img/model_fit.png) |

The pictures are drawn by tools/model_plots.py (`make model-plots`, which needs matplotlib)
from the parameters, make model's runs and the last sign-off run's model bench.

## Self-test

rtl/march_bist.sv (module march_bist) is the production tester's way into the macro. It sits
between the SoC and the macro's A, D and WE. While TEST is low it passes the functional inputs
through. While TEST is high it runs March C-, {w0; up (r0, w1); up (r1, w0); down (r0, w1);
down (r1, w0); r0}, with all-zero and all-one words, over the 16 words in normal mode or the
8 pairs (A0 high) when CTRL is high, one operation per cycle. That is 160 cycles in normal mode
and 80 in the 14T modes, plus one cycle at each end.

| Port | Direction | Meaning |
|---|---|---|
| CLK | in | the macro's clock |
| RST_N | in | asynchronous reset, active low |
| TEST | in | 1 runs the test and hands A, D and WE to the sequencer |
| CTRL | in | the macro's CTRL, which picks 16 words or 8 pairs; CTRL and HSM must not change while TEST is high |
| A[3:0], D[15:0], WE | in | the SoC's functional inputs |
| MEM_Q[15:0] | in | the macro's Q |
| MEM_A[3:0], MEM_D[15:0], MEM_WE | out | to the macro's A, D and WE |
| DONE | out | 1 once the last read has been compared |
| PASS | out | 1 with DONE when no read missed |
| FAIL_COUNT[7:0] | out | reads that missed, saturating at 255 |

The sequencer moves to its next operation on the falling edge of CLK, so the macro sees each
address and word half a cycle before its rising edge, and D holds until CLK falls as the
write-data latches need. Each read's Q is compared at the next rising edge with `!==`, so an X
from the model counts as a miss. DONE, PASS and FAIL_COUNT hold while TEST stays high and clear
at the first rising edge after TEST falls.

The bench (tb/march_bist_tb.sv, `make bist`, bench bist) runs the sequencer around the model
in Icarus at 1.2 V with the typical parameters and prints failures, the number of checks that
went wrong. It runs the test fault-free in every mode (PASS high, count zero, no timing
violation in the model, and the operations at the macro's pins exactly March C-), then with
one fault at a time put into the model's rows (stuck-at 0 and 1, transition up and down,
inversion coupling with the aggressor below the victim and idempotent coupling with it above,
in one column) in each of the three modes, each of which must end with PASS low and a
non-zero count. Faults sit in odd rows, which every mode reads. A run at a 9.5 ns cycle
ends with PASS low, because the model puts X on Q (80 misses in normal mode, 40 in dependable
mode). The bench also checks that the count saturates and that the multiplexer passes a
functional write and read while TEST is low. The reset test (tb/march_bist_reset_tb.sv) resets
the sequencer with no clock edge and with Q unknown, in and out of a run, and prints
unknown_outputs, the output ports with an X or Z bit. The planted fault
tests/faults/march_skip.patch stops the sequencer one element early, so that it skips the
final read element, and fails bist_bench.

An open tie passes March C- in every mode, because the 14T writes raise both rows and both
rows then hold the same bit. Such a die ships a dependable bit with only its 7T margin. The
screen for it (a deliberately split pair and an IDD measurement) is left to the
shortened-wordline screen of later work, and the design review keeps it open as L5.

### Flow

The sequencer and its multiplexer go through the kit's stock OpenROAD flow (OpenROAD-flow-scripts
in `$FLOW_HOME`, platform ihp-sg13g2) at a 10 ns clock, with the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) standard-cell corners and a 5 % derate, early and late. flow/run.py (`make flow`,
bench flow) runs it in its work folder and prints violations (detailed routing's DRC count plus
the nets that fail the antenna check after routing), setup_slack_ns and hold_slack_ns, each the
worst of the two corners after routing and parasitic extraction. flow/config.mk has the settings
that this kit needs (clock-tree clusters of at most 8, tracks on the cells' grid, fill without
decap cells, timing repair after the clock tree against the port budgets), and
flow/constraint.sdc the port budgets.

| Port group | Budget against the clock |
|---|---|
| SoC inputs (TEST, CTRL, RST_N, A, D, WE) | 2 ns after the rising edge |
| MEM_Q from the macro | valid by 5 ns (the specification's read access limit), held 0.6 ns (the model's earliest Q change at ff, 1.32 V) |
| MEM_A, MEM_WE, MEM_D to the macro | set up 1 ns before the rising edge; MEM_D held until CLK falls |
| DONE, PASS, FAIL_COUNT to the SoC | 2 ns of setup |

In the CI run of 0fb84e7 the flow gave 0 violations, a setup slack of 1.77 ns (slow corner)
and a hold slack of 0.17 ns (fast corner), and its run folder took 2.3 minutes. In the CI run
of 69820e7, with the same sequencer, it placed 321 cells (228 after synthesis) in a 100 um core,
and the setup path was RST_N's recovery at a falling-edge register. The SoC must hold D until
CLK falls on the functional path as well, which the flow's 2 ns input budget does not check.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block per file, and the top level dattwin.sp |
| layout/ | the drawing scripts of the array (layout/array7t.py) and the column cells (layout/column.py) |
| model/ | the SystemVerilog model and its parameters per corner (model/params) |
| rtl/ | the March C- self-test sequencer |
| flow/ | the sequencer's OpenROAD flow settings, constraints and script |
| tb/ | the Icarus testbenches of the model and of the self-test |
| bench/ | ngspice decks, one per bench; bench/model holds the model fit's stage decks and bench/stim the generated stimuli and initial states |
| tools/ | stimulus and initial-state generators, the array generator, the figures of the benches, the report of long runs, the coupling reduction of the extraction, the model's fit and benches, the datasheet's generator and its template, and the pictures |
| tests/ | unit tests, test inputs (tests/cases) and planted faults (tests/faults) |
| signoff/ | the three configurations, the locked limits and the pending list |
| doc/ | the datasheet (generated), the design review table, the record of corners, mismatch and crossings, the design notes (doc/notes) and the pictures (doc/img) |
