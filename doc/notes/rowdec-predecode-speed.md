# Row decoder: slow NOR3 predecode at ss

The first predecode made each dec(k) with one three-input NOR of the
address literals. Its three series pMOS (1.5 um each) had to charge the
two wordline NAND inputs (4 um nMOS each) and the flag's set device. At ss
(1.08 V, 0 C) dec(5) reached VDD/2 about 350 ps after X1 switched, so a
newly selected row was still rising when WLEN arrived. The wordline edge
of that row was 2 ps slower than the same row's edge one cycle later,
and the margin to WLEN was gone.

The cause was the pMOS stack. A NOR3 only pulls up through three series
devices, and making them wide loads the address lines by the same amount.

The predecode is now a NAND3 (three 1.2 um nMOS in series) and an
inverter (2 um / 1 um) per row, with the address inverters widened to
1.5 um / 1 um. At ss, X1 to dec(5) at VDD/2 went from about 350 ps to
195 ps, and the selected row's edge no longer depends on the previous
address. The change costs 16 transistors (286 for the decoder).

Figures are from a scratch run of the decoder alone with lumped wordline
loads and inputs through kit buffers, not from a committed testbench.
