# Control logic: no DC operating point without a hint on ACT

A transient of the control logic (with the row decoder and the macro's
loads) stopped before its first step at tt. ngspice reported that dynamic
gmin stepping, true gmin stepping and source stepping had all failed,
then "Transient op failed, timestep too small".

The cause is the access one-shot. Its flop's Q (ACT) runs through the
delay chain to the flop's own reset, so at DC the solver faces a long
loop of high-gain stages. The loop has one consistent state (ACT low,
reset released), but Newton does not find it from the default starting
point. By construction, a one-shot that powers up with ACT high runs its
chain once and resets itself, but power-up was not simulated.

The fix is in the testbenches, not the circuit: every deck that contains
ctrl gives a `.nodeset` of 0 V on the one-shot's ACT node and VDD on its
reset node (RSTB), through the instance path (for example
`v(xctrl.act)` in a block bench). With the hint, the operating point is
found at every corner tried (tt, ss, ff, sf, fs). The same deck without
the hint still fails with the netlist as it stands.

The whole-macro benches take the other way out: their supply ramps from 0 V
in 1 ns, so the operating point is the trivial all-zero one and the one-shot
resets itself during the ramp. The leakage bench ramps the periphery's
supply in the same way, since the array there starts from initial
conditions at full supply.
