# Extracted array: CPU time of the whole-macro benches

The first CI run with the drawn array (commit dcb6f4e) took 146 CPU minutes against 126 on the schematic, and its normal-mode checkerboard took 1,014 s, over the 15 minutes that one run may take. The pattern and cycle benches each grew from 35 to 43 CPU minutes. The cause is the extraction's 3,520 coupling capacitors under 50 aF (each bitline to every CTRLB line, for example), which add entries to the simulator's matrix without moving any figure.

Scratch copies of the access run at tt, 0 C, three at once on one machine:

| Array netlist | Capacitors in the array | Analysis time | t_access_ns |
|---|---|---|---|
| Magic's extraction as signoff writes it | 6,854 | 111 s | 1.28005 |
| couplings under 50 aF removed | 3,334 | 78 s | 1.28002 |
| every coupling moved to ground at both ends | 569 to ground | 75 s | 1.27652 |
| schematic array (separate `signoff sim --schematic` run) | none | 80 s | |

## Fix

`make extract` runs `signoff extract` and then tools/reduce_couplings.py, which moves every coupling under 50 aF to ground at both of its ends, so each net keeps its total capacitance. signoff/dattwin.toml names the result as the array's `extracted` netlist, which signoff matches against the schematic and holds to at least half of Magic's capacitance. The access run on it took 72 s and gave 1.28004 ns. The larger couplings, such as BL to BLB (1.6 fF), stay as they are. signoff/array7t.toml, the drawn block's own configuration, keeps Magic's netlist unchanged.

## The cycle bench at a CLK edge

The first CI run on the reduced extraction (commit 9f3ba13) stopped the cycle bench at ss in dependable mode with 'timestep too small' at 61.8 ns, at the inner node of the CLK input buffer (xb_clk.net1). The stop repeats in a copy of that run. The same copy passed with reltol at the sign-off default of 1e-3 (155 s) and with TMAX 500 ps in place of 1 ns (137 s). The cycle bench now runs at TMAX 500 ps, which costs less than the tighter reltol. The checkerboard keeps TMAX 1 ns, because it runs at tt alone in CI and passed there; `make corners` is where it would show the same stop.
