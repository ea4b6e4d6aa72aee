# CI: the CPU budget with the drawn column

The plan gives CI 170 CPU minutes on the machine that runs it, and no single run over 15
minutes. The clean-clone runs of d1dbd71 and 0598bd2 took 220 and 204 CPU minutes, with the
normal-mode checkerboard at 16.4 and 15.2 minutes.

## Where the time goes

A scratch copy of the cycle bench at tt in normal mode (101 ns, the extracted array and column)
spent 121 of its 144.5 s of analysis in loading the matrix, that is evaluating the devices, 17 s
in factoring and 3 s in solving. It took 5,126 Newton iterations over 1,013 time points, of
which 890 were kept and 123 rejected: about five iterations a point, each about 24 ms. The
lead-in up to the first CLK edge (supply ramp and settling, 0 to 19 ns) took 591 iterations,
12 % of the run. Each input edge cluster costs about ten time points and each active cycle
about 70. The netlist parse adds about 12 s to every whole-macro run. So the cost of a
whole-macro bench is set by its number of active cycles and the macro's device count, and the
cycle benches are already as short as what they check allows.

## Attempts

| Attempt | Measured | Kept |
|---|---|---|
| Offset search: 4.5 ns trials in place of 6 ns, from a +-32 mV bracket in place of +-40 mV, so seven bisections reach the same 0.5 mV | 6.19 against 8.29 s of user time for one sample (tt, the same seed, the two copies run side by side on a busy machine), offset -1.75 against -1.72 mV | yes (8bd8304) |
| The column cells' parallel transistor halves merged into one device with two fingers | access at tt, 0 C: 97.96 against 98.61 s of analysis (0.7 %), and the access time moved from 1.3196 to 1.3134 ns | no (096a49f): the saving is small and the merged device is not the drawn one |
| Solver settings on the cycle bench at tt (iterations, against 5,126) | TMAX 1 ns: 4,986; vntol 1e-5 and abstol 1e-10: 5,042; itl4 6 or 20: 5,126; reltol 1.5e-3 with TMAX 1 ns: 5,414; reltol 1e-3: 6,122 to 6,292; the supply ramp in ten 100 ps steps: 5,010; every input buffer replaced by two inverters with symmetric junctions: 5,126 | no: under 3 % at best, and TMAX 1 ns is where the cycle bench stopped before (design note "Extracted array: CPU time of the whole-macro benches") |

The earlier notes "Whole-macro benches: time points in the idle part of a cycle" and
"Extracted array: CPU time of the whole-macro benches" record the trials that set the present
TMAX, reltol and coupling reduction. Fewer whole-macro runs would take away a corner, a mode or
a temperature that a locked row names, and fewer cycles would take away what a bench checks,
so neither was done.

## What it cost and what is left

The clean-clone CI run of a7a65c6 took 272 CPU minutes (16,168 s user and 135 s system) and
40.6 minutes on 8 cores, with the normal-mode checkerboard at 20.0 minutes. The machine was
slow that day: the snm and wtp benches, unchanged, took 39 and 52 % longer than in the run of
d1dbd71, and the cycle bench's normal-mode run at tt took 164.8 s of analysis inside CI against
127.3 s for the same deck alone on the idle machine afterwards. What the issue added is the
model's: its column stage now replays the control's recorded edges (about 11 s a supply
against 4 s), and the held mu's search runs more cell decks, so make model took 15.5 minutes
against 9.0. A second clean-clone run an hour later, of a532409 (documents only changed), took 222 CPU
minutes and 34.2 minutes, with the checkerboard at 15.0 minutes of analysis. Neither the 170
CPU minutes nor the 15 minutes for one run is met, and both stand in signoff/pending with these
attempts.

## The run of 0fb84e7

The clean-clone CI run of 0fb84e7 (pair-enable decoder, set-reset output latch, earlier
wordline end, energy bench in every mode) took 373 CPU minutes (22,201 s user and 161 s system)
and 54.9 minutes on 8 cores, with the normal-mode checkerboard at 26.7 minutes. To tell the
circuits from the machine, the cycle bench at tt in normal mode (`signoff sim
signoff/dattwin.toml cycle --corner tt --at mode=0 -j 1`) ran on six commits at once on the
same machine after CI:

| Commit | Circuits | Analysis time |
|---|---|---|
| a7a65c6 | before the change | 235.6 s |
| 2ec1c58 | pair enables, larger wordline drivers | 241.5 s |
| c0da6cd | WLEN on two NOR2 cells | 235.8 s |
| bc0d7aa | set-reset output latch | 232.9 s |
| 3c20f59 | leakage bench's latch states (same circuits) | 240.5 s |
| 5cc5bae | wordline ends at TEA (the circuits of 0fb84e7) | 250.4 s |

Every run read 0 errors. The circuits cost about 6 %; the same deck of 0fb84e7 alone on the idle
machine took 221.7 s, against 127.3 s for a7a65c6 alone on the day of its run, so most of the
rise is the machine. The energy bench's two new modes add about 10 CPU minutes.
