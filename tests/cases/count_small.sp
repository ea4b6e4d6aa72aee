* two inverters and a NAND, with a nested subcircuit and a continuation line
.subckt inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u $ pull-up
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends inv
.subckt nand2 A B Y VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XP2 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 Y A n VSS sg13_lv_nmos
+ w=1u l=0.13u
XN2 n B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends nand2
.subckt top A B Y VDD VSS
X1 A B M VDD VSS nand2
X2 M N VDD VSS inv
X3 N Y VDD VSS inv
C1 Y VSS 1f
.ends top
.subckt broken A VDD VSS
X1 A B VDD VSS missing_cell
.ends broken
