# Dattwin

Dattwin is a 16 x 16 SRAM macro on IHP SG13G2 for a wearable SoC that scales its supply.
Each bit cell is a 6T cell plus one sg13_lv pMOS that ties its storage node to the cell on
the paired row, after "A Dependable SRAM with 7T/14T Memory Cells" (Fujiwara et al.,
IEICE Transactions on Electronics, 2009, section 3.2). With CTRL low the macro holds sixteen
16-bit words in 7T cells. With CTRL high rows 2k and 2k+1 form one 14T bit, read through both
wordlines in high-speed mode or through row 2k+1 alone in dependable mode. Every circuit is
hand-written SPICE on the kit's devices and standard cells, and every figure below comes from
ngspice on those transistors.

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

Every figure below is from the schematic netlists (no block is drawn yet), with junction areas
from the kit and estimated wire loads. The rows come from one CI run, `.ci/run` on a clean
clone of commit ff203b1 with an empty HOME, on an 8-core machine: 18.0 minutes of wall time and
126 CPU minutes (7,503 s user and 51 s system). A 2-core machine would take about 65 minutes,
an estimate from the CPU time and the longest run (no 2-core run was made). The plan's budget
for the finished macro is 170 CPU minutes.

| Row | Limit | Worst measured | Where | Netlist | Status |
|---|---|---|---|---|---|
| function_tt: checkerboard and inverse, errors, modes 0, 1, 2 | 0 | 0 in every mode | tt | schematic | met |
| function: back-to-back cycles, errors, modes 0, 1, 2 | 0 | 0 | all 15 corner and mode runs | schematic | met |
| read_access: CLK to last Q, normal mode | 5 ns | 2.08 ns | ss, 0 C | schematic (the array is not drawn yet) | met |
| hs_bitline_speedup | 30 % | 49.8 % | tt, 0 C | schematic | met |
| hs_bitline_speedup_stretch | 45 % | 49.8 % | tt, 0 C | schematic | met (stretch) |
| dep_read_snm, mean - 3 sigma of 30 samples | 70 mV | 142.8 mV | ff, 1.08 V, 70 C | schematic | met |
| hs_write_margin, mean - 3 sigma of 30 samples | 100 mV | 279.0 mV | sf, 1.08 V, 0 C | schematic | met |
| sa_offset_sigma, 30 samples | 12 mV | 5.53 mV | ss | schematic | met |
| dep_column_flips, 30 samples (stretch) | 0 | 0 | tt, 0.95 V, 70 C | schematic | met (stretch) |
| standby_leakage per stored bit | 2.5 nA | 2.30 nA | ff, 1.32 V, 70 C | schematic | met |
| read_energy per 16-bit read | 3 pJ | 2.86 pJ | tt, 1.2 V | schematic | met |
| model_agreement | 15 % | not built | | | pending |
| bist_bench, bist_reset | 0 | not built | | | pending |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | not built | | | pending |

The planted fault (rowdec raising only WLB in high-speed mode) fails hs_bitline_speedup in the
same run. The snm and wtp benches hold their bitlines and wordlines with ideal sources,
because the SNM and the write-trip voltage are defined at fixed bitline and wordline levels.
Every other bench drives its inputs through kit buffers with real edges and loads each block
with its next stage.

The read energy was 3.18 pJ in the first cut. On a read the wordline now ends at the early
sense tap, so it falls about when SAE rises and the bitline swings about 0.5 V instead of
nearly all of VDD. The design note "Read energy: three attempts on the specification's 3 pJ"
gives the three attempts and what is left towards the plan's 2.6 pJ. The full checkerboard at
every corner, the 300-sample mismatch runs and the supply and temperature crossings are in
"Dattwin corners, mismatch and crossings" (doc/corners.md). All of them pass.

Figures printed beside the rows, from the same CI run:

| Figure | Value | Where |
|---|---|---|
| Wordline edge, VDD/2 to 90 %, high-speed read | 14.7 to 24.6 ps | ff 0 C to ss 70 C |
| Bitline delay to 100 mV, normal / high-speed | 48.2 / 24.2 ps at tt, 92.3 / 44.9 ps at ss | 0 C |
| Read access at tt | 1.28 to 1.32 ns | 0 and 70 C |
| Energy per read by block group | columns 1.31, ctrl 1.14, rowdec 0.41 pJ | tt |
| Split at SAE, normal read, column 0 | 376 to 382 mV on the bitline, 274 to 275 mV on the sense nodes | sf, 1.08 V, 0 C (a scratch copy of the energy bench, not a CI run) |
| Standby current beside the stored bits: array / columns / periphery (rowdec and ctrl) | 138 / 157 / 1,007 nA | ff, 70 C |
| Transistors in the macro | 3,104 (array 1,792, columns 384, rowdec 286, ctrl 642) against the plan's 3,200 | `make count` |

## CPU time of CI

Each bench's CPU time, before (the first cut) and after this round. The runs take one thread
each, so a run's wall time is its CPU time. The first cut's checkerboard and cycle figures are
from its CI run on b4ecb4a; its other figures are single runs at tt on 6d78f09 multiplied by the
number of runs (an estimate). The new figures are from the CI run of ff203b1. Runs vary by
about 15 % between two runs of the same netlist on this machine (the normal-mode checkerboard
took 716 s in a sign-off run an hour before the CI run and 833 s in it).

| Bench | Runs | Before | After | Longest single run, after | Change |
|---|---|---|---|---|---|
| pattern | 3 | 56.9 min (22.6, 17.1, 17.2) | 35.2 min | 13.9 min (normal mode) | TMAX 1 ns, stepped supply ramp, reltol 2e-3 |
| cycle | 15 | 52 min | 35.2 min | 2.7 min | as pattern |
| access | 10 | 21.3 min (estimate) | 17.2 min | 1.8 min | TMAX 1 ns, stepped supply ramp |
| energy | 1 | 2.7 min (estimate) | 2.2 min | | as access |
| offset | 150 | 25 min (estimate) | 14.8 min | 10 s | trials at TMAX 50 ps, no bracket trials |
| bitline | 10, and 10 more for the fault | 3.8 min, and as much for the fault (estimate) | 4.1 min, and the fault's 40 s of wall time | 29 s | none |
| snm | 150 | 5 min (estimate) | 4.8 min | 3 s | none |
| wtp | 150 | 5 min (estimate) | 3.4 min | 3 s | none |
| column | 30 | 3.3 min (estimate) | 3.6 min | 9 s | none |
| leakage | 1 | 0.4 min | 0.4 min | | none |
| unit tests | | | 0.2 min of wall time | | |
| whole CI | | 183 CPU min (b4ecb4a) | 126 CPU min | | |

"Whole-macro benches: time points in the idle part of a cycle", a design note, gives the trials
behind each change. No bench checks less than before: every sequence, word, pattern, corner
and sample is the same.

## Sign-off

The project needs the `signoff` command, which is installed on the build machine and is the
project's sign-off. It runs every bench of `signoff/dattwin.toml` at the corners and mismatch
samples that the locked limits name, and holds each figure to its limit. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, which CI prints.

Set up and run the main job (the whole macro writing and reading a checkerboard and its
inverse, here in dependable mode at the typical corner), then the tests:

```
make sim CORNER=tt MODE=dep
make test
```

`make test` runs the unit tests of the project's own measurements and then `signoff run
signoff/dattwin.toml`. CI (`.ci/run`) calls `make test`. Three longer targets sit outside CI.
`make corners` runs the checkerboard at the five locked corners in every mode, `make mc` runs
300 mismatch samples of the cell and sense-amplifier margins at every corner, and
`make -j2 crossings` runs the shortest bench of each block at the supply and temperature ends
that the locked corners leave out. Each is one `signoff sim` call over all its runs (JOBS=8 by
default) and keeps its output in `runs/`, failures too. `python3 tools/corners_report.py
runs/NAME` prints the tables of the corners record.

The machine must have ngspice 45, the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` and Python 3.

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

| Rule | Value |
|---|---|
| Clock period | 10 ns or more |
| CLK high, CLK low | 2 ns or more each |
| D hold | until CLK falls, on a write (the write-data latches are open while CLK is high) |
| Mode change | CTRL and HSM change only with one idle cycle before and after |

An idle cycle is a cycle with no rising CLK edge. Every rising edge starts an access (a read
when WE is low), so the clock must be stopped around a change of CTRL or HSM: a change during a
read moves the wordline from one row to the other while the bitline is discharged.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block per file, and the top level dattwin.sp |
| bench/ | ngspice decks, one per bench; bench/stim holds generated stimuli and initial states |
| tools/ | stimulus and initial-state generators, the array generator, the figures of the benches and the report of long runs |
| tests/ | unit tests, test inputs (tests/cases) and planted faults (tests/faults) |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review table, the record of corners, mismatch and crossings, and the design notes (doc/notes) |
