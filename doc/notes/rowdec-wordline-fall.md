# Row decoder: slow wordline fall

With the first enable sizes, the wordline fell 320 ps after WLEN at tt,
against 170 ps for the rise. The fall runs through four stages: the
enable OAI pull-up (2 um pMOS), the ENA inverter's nMOS (4 um, driving
eight wordline NAND inputs, about 70 fF), the NAND's single pMOS on EN
(1.5 um) and the driver's nMOS (2 um). Once the control logic ended the
access about 0.3 ns after SAE, a wordline could still be on when the
precharge turned back on and when the write drivers let go.

The fall path is now sized like the rise path: the OAI pull-up on WLEN is
4 um, the ENA and ENB inverters have 6 um nMOS, the NAND pMOS on EN is
3 um and the driver nMOS is 3 um. WLEN to wordline fall (VDD/2) is now
190 ps at tt, 245 ps at fs and 300 ps at ss. In the joint runs of the
control logic and the decoder, the last wordline is below 10 % of VDD
0.10 to 0.13 ns before PCHB falls at tt, and at least 70 ps before it at
every corner tried.

Figures are from scratch runs of the decoder alone and of the control
logic with the decoder, not from committed testbenches.
