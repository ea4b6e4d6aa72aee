* Dattwin column precharge, equaliser and sense isolation
.subckt precharge BL BLB SL SLB PCHB ISOB VDD VSS
XPpre BL PCHB VDD VDD sg13_lv_pmos w=0.8u l=0.13u    $ recovery within 1 ns at ss
XPpreb BLB PCHB VDD VDD sg13_lv_pmos w=0.8u l=0.13u  $ recovery within 1 ns at ss
XPeq BL PCHB BLB VDD sg13_lv_pmos w=0.4u l=0.13u     $ equal to 5 mV
XPiso SL ISOB BL VDD sg13_lv_pmos w=0.8u l=0.13u     $ restores a sense node from 0 V
XPisob SLB ISOB BLB VDD sg13_lv_pmos w=0.8u l=0.13u  $ restores a sense node from 0 V
.ends precharge
