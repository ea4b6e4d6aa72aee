* Dattwin column precharge, equaliser and sense isolation
.subckt precharge BL BLB SL SLB PCHB ISOB VDD VSS
XPpre BL PCHB VDD VDD sg13_lv_pmos w=0.5u l=0.13u    $ bitline back in the idle time
XPpreb BLB PCHB VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ bitline back in the idle time
XPeq BL PCHB BLB VDD sg13_lv_pmos w=0.3u l=0.13u     $ equal to 5 mV
XPiso SL ISOB BL VDD sg13_lv_pmos w=0.8u l=0.13u     $ restores a sense node from 0 V
XPisob SLB ISOB BLB VDD sg13_lv_pmos w=0.8u l=0.13u  $ restores a sense node from 0 V
.ends precharge
