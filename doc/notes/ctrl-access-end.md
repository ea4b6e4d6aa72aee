# Control logic: access too long with AND cells and the flop's reset delay

The first sequence ended every output from ACT itself. PCHB was a buffer
of ACT, SAE an `and3_2` of the selected tap, ACT and not WR, and WEN an
`and2_2` of WR and ACT. In the joint run of the control logic and the
decoder at tt, the whole access (CLK at VDD/2 to the last of PCHB, SAE and
ISOB falling) took 1.69 to 1.80 ns against the 1.5 ns target, and WLEN fell
70 to 85 ps before SAE rose.

Two delays caused it. The kit's AND cells are slow into these loads (tt,
input from a kit buffer): `and3_2` into 40 fF takes 190 ps and `and2_1`
into 12 fF takes 110 ps, so SAE rose 200 ps after the tap, later than the
WLEN end taken from the same tap. Then every end of the access waited for
the flop's reset-to-Q delay, 0.26 to 0.28 ns from RSTB falling to ACT falling.

The access is now ended by the reset edge itself. Two `nand2_2` cells of
ACT and RSTB give ACTGB (for SAE, WEN and ACTG) and ACTGP (for the PCHB
inverter alone, so its edge stays sharp). SAE and WEN are each two
`nor2_2` cells in parallel, one gate from ACTGB. ISOB is a `nand2_2` of a
write term (WR, ACT, RSTB) and a read term (tap, ACTG), so on a read it
falls two gates after SAE. The reset pulse is still released from ACT
through a buffer, so it always outlasts the flop's reset. In the same run
the whole access is now 1.31 to 1.47 ns at tt and 1.99 to 2.24 ns at ss
(1.08 V, 0 C).

Figures are from scratch runs of the control logic with the decoder and
lumped macro loads, not from committed testbenches.
