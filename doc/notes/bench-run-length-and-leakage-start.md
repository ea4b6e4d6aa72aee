# Benches: a run length chosen by the wrong mode, and a periphery that would not start

Both failures showed up in the first CI run of the whole project (commit 737c741), not in the
single-bench runs made before it.

## The pattern bench stopped at 511 ns in normal mode

The pattern and cycle decks pick their stimulus with `.if (mode == ...)` and `.include`, and
each stimulus file set `.param t_stop`. ngspice keeps the element lines of the chosen branch
only, but it defines every `.param` of the deck, including those inside the branches that it
leaves out. The last definition won, so every mode ran for the high-speed and dependable
sequences' 511 ns. Normal mode needs 661 ns, and its run stopped 15 cycles short, which the
readback reported as a run that stopped before the sequence ended. The cycle bench ran too long
in normal mode instead, which hid the fault there.

Fix: tools/stimulus.py names the parameter after the mode (`t_stop_mode0` and so on), and the
decks choose it with `{mode == 0 ? t_stop_mode0 : (mode == 1 ? t_stop_mode1 : t_stop_mode2)}`.
In the next CI run (commit b4ecb4a) the normal-mode checkerboard ran to its end with 0 errors.

## The leakage bench's periphery stopped with "timestep too small"

The periphery (rowdec and ctrl) sits on a supply that ramps from zero, so that its latches need
no operating point. Its low inputs came from a kit buffer on that ramping supply. At ff with
reltol 1e-3 the run stopped 0.54 ns in, at that buffer's internal node.

Fix: the periphery's low inputs now come from the bench's static low line, which is 0 V from the
start; only CTRL still comes through a buffer on the ramping supply. The figure was 2.31 nA per
stored bit before the change (reltol 1e-4) and after it (reltol 1e-3), at ff, 70 C.
