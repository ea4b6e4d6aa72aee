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
from the kit and estimated wire loads. All come from one CI run, `.ci/run` on a clean clone of
commit b4ecb4a with an empty HOME, on an 8-core machine: 25.3 minutes of wall time and
183 CPU minutes. A 2-core machine would take about 95 minutes, an estimate from the CPU time (no 2-core run was made).

| Row | Limit | Worst measured | Where | Netlist | Status |
|---|---|---|---|---|---|
| function_tt: checkerboard and inverse, errors, modes 0, 1, 2 | 0 | 0 in every mode | tt | schematic | met |
| function: back-to-back cycles, errors, modes 0, 1, 2 | 0 | 0 | all 15 corner and mode runs | schematic | met |
| read_access: CLK to last Q, normal mode | 5 ns | 2.17 ns | ss, 70 C | schematic (the array is not drawn yet) | met |
| hs_bitline_speedup | 30 % | 49.8 % | tt, 0 C | schematic | met |
| hs_bitline_speedup_stretch | 45 % | 49.8 % | tt, 0 C | schematic | met (stretch) |
| dep_read_snm, mean - 3 sigma of 30 samples | 70 mV | 142.8 mV | ff, 1.08 V, 70 C | schematic | met |
| hs_write_margin, mean - 3 sigma of 30 samples | 100 mV | 279.1 mV | sf, 1.08 V, 0 C | schematic | met |
| sa_offset_sigma, 30 samples | 12 mV | 5.40 mV | ss | schematic | met |
| dep_column_flips, 30 samples (stretch) | 0 | 0 | tt, 0.95 V, 70 C | schematic | met (stretch) |
| standby_leakage per stored bit | 2.5 nA | 2.31 nA | ff, 1.32 V, 70 C | schematic | met |
| read_energy per 16-bit read | 3 pJ | 3.18 pJ | tt, 1.2 V | schematic | missed, pending |
| model_agreement | 15 % | not built | | | pending |
| bist_bench, bist_reset | 0 | not built | | | pending |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | not built | | | pending |

The snm and wtp benches hold their bitlines and wordlines with ideal sources, because the SNM
and the write-trip voltage are defined at fixed bitline and wordline levels. Every other bench
drives its inputs through kit buffers with real edges and loads each block with its next stage.

Figures printed beside the rows:

| Figure | Value | Where |
|---|---|---|
| Wordline edge, VDD/2 to 90 %, high-speed read | 14.7 to 24.6 ps | ff 0 C to ss 70 C |
| Bitline delay to 100 mV, normal / high-speed | 48.9 / 24.5 ps at tt, 94.5 / 45.8 ps at ss | |
| Read access at tt | 1.34 to 1.37 ns | 0 and 70 C |
| Energy per read by block group | columns 1.55, ctrl 1.21, rowdec 0.42 pJ | tt |
| Standby current beside the stored bits: array / columns / periphery (rowdec and ctrl) | 138 / 158 / 1,014 nA | ff, 70 C |
| Transistors in the macro | 3,104 (array 1,792, columns 384, rowdec 286, ctrl 642) against the plan's 3,000 | `make count` |
| CPU time of the checkerboard (pattern bench) | 22.6 min (normal), 17.1 min (high-speed), 17.2 min (dependable) | tt, one thread each |
| CPU time of the 15 cycle-bench runs | 52 min in all | every corner and mode |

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
signoff/dattwin.toml`. CI (`.ci/run`) calls `make test`. `make corners` runs the checkerboard
at every corner, mode and temperature end, and `make mc` runs 300 mismatch samples of the cell
and sense-amplifier margins. Both keep their output in `runs/`, failures too.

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
| tools/ | stimulus and initial-state generators, the array generator, and the figures of the benches |
| tests/ | unit tests, test inputs (tests/cases) and planted faults (tests/faults) |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review table and the design notes (doc/notes) |
