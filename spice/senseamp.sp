* Dattwin column sense amplifier with SAE-clocked output latch and Q driver
.subckt senseamp SL SLB SAE Q VDD VSS

* latch on the sense nodes
XNin SL SLB tail VSS sg13_lv_nmos w=2u l=0.5u        $ offset, 1 um2 input pair
XNinb SLB SL tail VSS sg13_lv_nmos w=2u l=0.5u       $ offset, 1 um2 input pair
XPld SL SLB VDD VDD sg13_lv_pmos w=2u l=0.15u        $ 0.3 um2, short for recovery
XPldb SLB SL VDD VDD sg13_lv_pmos w=2u l=0.15u       $ 0.3 um2, short for recovery
XNtail tail SAE VSS VSS sg13_lv_nmos w=1u l=0.13u    $ speed against leakage

* output latch, open while SAE is high
* The sense nodes only ever pull a latch node up, through a pMOS gated by the
* losing node. saeb rises one gate after SAE falls, so the latch is shut
* before ISOB falls and the sense nodes are precharged again. The set devices
* conduct during the common-mode dip, so the previous Q moves the offset.
* The latch nodes carry no load of their own, so the set devices and the
* long-channel keepers they overpower stay small; Q has its own driver.
XNi saeb SAE VSS VSS sg13_lv_nmos w=0.2u l=0.13u     $ minimum, idle leakage
XPi saeb SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u     $ fast shut on SAE fall
XPclk src saeb VDD VDD sg13_lv_pmos w=1u l=0.13u     $ carries set or reset
XPset m SLB src VDD sg13_lv_pmos w=0.6u l=0.13u      $ overpowers XNq
XPrst zero SL src VDD sg13_lv_pmos w=0.6u l=0.13u    $ matches XPset
XNq m zero VSS VSS sg13_lv_nmos w=0.15u l=0.3u       $ keeper, weak against set
XPq m zero VDD VDD sg13_lv_pmos w=0.15u l=0.2u       $ keeper, low leakage
XNz zero m VSS VSS sg13_lv_nmos w=0.15u l=0.3u       $ keeper, weak against reset
XPz zero m VDD VDD sg13_lv_pmos w=0.15u l=0.2u       $ keeper, low leakage

* Q driver
XPo Q zero VDD VDD sg13_lv_pmos w=0.8u l=0.13u       $ 10 fF and a gate
XNo Q zero VSS VSS sg13_lv_nmos w=0.4u l=0.13u       $ 10 fF and a gate
.ends senseamp
