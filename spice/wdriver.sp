* Dattwin column write driver
.subckt wdriver DL WEN BL BLB VDD VSS
XNinv dlb DL VSS VSS sg13_lv_nmos w=0.15u l=0.13u    $ minimum, static input
XPinv dlb DL VDD VDD sg13_lv_pmos w=0.6u l=0.13u     $ holds dlb against XNbl's Miller kick
XNbl BL dlb foot VSS sg13_lv_nmos w=1.5u l=0.13u     $ data 0 pulls BL
XNblb BLB DL foot VSS sg13_lv_nmos w=1.5u l=0.13u    $ data 1 pulls BLB
* The foot is shared because only one side ever conducts. Lengths stay at the
* minimum, because in this kit the nMOS off-current grows with channel length.
XNwen foot WEN VSS VSS sg13_lv_nmos w=1.5u l=0.13u   $ write speed against leakage
.ends wdriver
