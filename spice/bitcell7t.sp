* Dattwin 7T bit cell: two half cells and the pair tie
.subckt bitcell7t_half A Y BL WL VDD VSS
XPU Y A VDD VDD sg13_lv_pmos w=0.15u l=0.35u ; long L cuts leakage
XPD Y A VSS VSS sg13_lv_nmos w=0.35u l=0.13u ; read SNM against leakage
* The pass gate is 0.2 um wide on purpose. At 0.15 um the kit's nMOS drives
* as much current, leaks 20% more and matches worse (narrow-width effect).
XPG Y WL BL VSS sg13_lv_nmos w=0.2u l=0.13u ; narrow-width effect
.ends bitcell7t_half

.subckt bitcell7t_tie Q TIE CTRLB VDD
XTIE Q CTRLB TIE VDD sg13_lv_pmos w=0.15u l=0.13u ; minimum, margin only
.ends bitcell7t_tie

.subckt bitcell7t BL BLB WL CTRLB TIE X VDD VSS
XL X Q BL WL VDD VSS bitcell7t_half
XR Q X BLB WL VDD VSS bitcell7t_half
XT Q TIE CTRLB VDD bitcell7t_tie
.ends bitcell7t
