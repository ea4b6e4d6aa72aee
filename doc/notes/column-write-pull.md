# Column write driver: the write pull misses its 150 ps at ss

The column's own row write_pull_ps (signoff/column.toml) takes WEN at 50 % to BL below 10 % of VDD, on the drawn array's bitline with row 0's cell holding the opposite value, and the plan budgets 150 ps at ss. The bench (bench/column_write.sp) holds the extracted array with all 16 drawn columns and writes the inverse of row 0's checkerboard, so every column writes against its cell. WEN comes from two sg13g2_nor2_2 cells in parallel, as ctrl drives it.

| Attempt | Write driver | WEN | write_pull_ps at ss |
|---|---|---|---|
| 1 | first drawn cell: pull-downs and enable 1.5 um, XPinv 0.3/0.2 um | one column's enable from sg13g2_buf_2 | 175 ps |
| 2 | XPinv 0.6/0.13 um, pull-downs and enable 2 um | one column, sg13g2_buf_2 | 128 ps |
| 2 | the same | 16 columns, ctrl's two NOR2 cells | 256 ps (schematic driver), 249 ps (drawn) |
| 2 | pull-downs and enable back to 1.5 um, XPinv 0.6/0.13 um | 16 columns, ctrl's two NOR2 cells | 251 ps (schematic driver) |
| 3 | XPinv 0.6/0.13 um, pull-downs 2 um, enable 2 um | NAND2_2 then sg13g2_inv_8 (bench only) | 150 ps |
| 3 | the same | NAND2_2 then sg13g2_inv_16 (bench only) | 146 ps |
| 3 | pull-downs 3 um, enable 3 um | one column, sg13g2_inv_8 | 146 ps |

The first cut lost time because dlb, the gate of the BL pull-down, sagged from 1.08 to 0.85 V. XNbl's gate-to-source capacitance kicks it down when the foot falls, and the 0.3/0.2 um pMOS of the data inverter could not hold it. A 0.6/0.13 um pMOS holds dlb within 50 mV, which is kept. The 2 um devices gained only 5 ps once WEN carried its real load, and they raised the standby leakage at ff and 70 C from 2.29 to 2.38 nA per bit (the specification allows 2.5 nA), so the driver is back at 1.5 um.

Two things set the rest. ctrl's two NOR2 cells drive 16 enable gates and take about 300 ps from 10 to 90 % at ss, and WEN stalls near 0.7 V while the 16 feet discharge through the enable devices' gate-to-drain capacitance. Even with a sharp WEN, the shared foot sits at VDD minus a threshold before the write (BL charges it through the conducting pull-down), and it must be discharged before BL moves. That, with the cell's fight, leaves a floor of about 145 ps, which no width reached. A stronger WEN driver in ctrl (a NAND2 and an inverter of size 8 or 16) reaches 146 to 150 ps on the bench. That is too close to the limit to adopt for a block that this issue leaves as schematic.

The premise of the budget does not hold in the macro either. In the cycle bench at ss (normal mode, schematic columns with the 2 um driver), WEN crosses 50 % at 21.01 ns, BLB0 is below 10 % at 21.26 ns and WLA0 crosses 50 % at 21.31 ns. So the bitline is down before the wordline rises, and the cell does not fight the driver. The row stays in signoff/pending with its figure and these three attempts.
