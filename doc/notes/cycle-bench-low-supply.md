# Cycle bench: the stop at 0.8 V

The cycle bench runs with reltol 2e-3 and TMAX 500 ps. At 0.8 V, outside the supply range, on commit 6796ef8, it
stopped with 'timestep too small' at ss in normal mode, 12.45 ns into the run, with the trouble
reported at the CLK input buffer's inner node (xb_clk.net1). The same bench at 0.8 V passed at
tt in every mode and at ss and sf in the other modes (`signoff sim signoff/dattwin.toml cycle
--corner ss,sf --at vdd=0.8 --at mode=0,1,2`).

## Where the stop is

The stop is in the lead-in, 7.5 ns before the first CLK edge, 2.4 ns after the HSM input
changed, with CLK held at 0 V. A dump of every node of the failing run shows that the control
had not powered up. At 12.4 ns, 11.4 ns after the supply ramp ended, ACT sat at 0.40 V, WLEN at
0.35 to 0.47 V and PCHB at 0.25 V, the write-data latches' outputs were drifting through
mid-supply (DL15 from 0.25 to 0.56 V), and the row decoder's flag-pulse inverters (WD1, WD2) and
a delay cell of the control were moving at the moment of the stop. The same dump at 1.08 V
(same corner, mode and deck) has ACT, WLEN and PCHB at 0 V and RSTB at the supply 2.7 ns into
the run. At 0.8 V, ss and 0 C the kit cells have about 0.25 V of overdrive, and the control's
flop and one-shot (ACT, RSTB) take about 11 ns to leave the mid-supply state in which the ramp
leaves them. The solver stops while they settle, with its step at TMAX.

Scratch copies of the failing run, each changed in one way:

| Change | Result |
|---|---|
| none | stop at 12.45 ns, xb_clk.net1 |
| CLK buffer replaced by a wire | stop at 12.45 ns, at D4's buffer output |
| every input buffer replaced by two inverters of the same sizes with symmetric junctions | passes 101 ns at TMAX 500 ps, stops at 12.29 ns (clk) at TMAX 1 ns |
| maxord 1 (backward Euler) | stop at 11.59 ns, at the CTRL buffer output |
| itl4 30, abstol 1e-14, gmin 1e-11, or vntol 1e-5 | stop at 12.45, 13.38, 12.45 and 2.23 ns |
| rshunt 1e13 | passes 16 ns at TMAX 500 ps, stops at 12.29 ns at TMAX 1 ns |
| 100 ps supply steps held to 4 ns (fine steps through the settling) | stop at 66.7 ns at TMAX 500 ps, 12.30 ns at TMAX 1 ns |
| the same held to 6 ns | passes 101 ns at TMAX 500 ps |
| reltol 1.5e-3 or 1e-3 | passes 16 ns |
| TMAX 200 ps | passes 16 ns |

The CLK edge plays no part: CLK is static when the run stops, and taking its buffer out moves
the reported node, not the time. The node that ngspice names is only where its last Newton
step was worst. What the stops have in common is a control that has not settled at a supply
where the kit cells barely switch, and a step that is large for that slow settling.

## What was kept

At ss, 1.08 V and 0 C the same power-up settles within 2.7 ns, and inside the supply range the
bench passed at every corner and mode in CI and at the four crossings. A tighter reltol costs CPU time on every run:
scratch copies at tt in normal mode took 5,126 Newton iterations as committed, 5,414 with reltol
1.5e-3 and TMAX 1 ns, and 6,122 with reltol 1e-3 and TMAX 1 ns. The bench's settings are kept,
and the runs at 0.9 and 0.8 V are a record in doc/corners.md (section "Below the supply
range"), stops included. In that record (`make low-supply`, commit 8bd8304) every run at 0.9 V
passed, and at 0.8 V five of fifteen stopped: ss in all three modes at 2.23 ns, during the
power-up, fs in high-speed mode at 63.2 ns and tt in dependable mode at 113.4 ns, each 1.2 to
3.4 ns after the last edge, with the trouble again at the CLK buffer. Every run that finished
read every word right. The stops move with small changes of the netlist (the ss run in normal
mode stopped at 12.45 ns before 8bd8304 and at 2.23 ns after it), which is why they are kept
as a record and not as a row.
