* Dattwin column sense amplifier with a set-reset output latch and Q driver
.subckt senseamp SL SLB SAE Q VDD VSS

* latch on the sense nodes
XNin SL SLB tail VSS sg13_lv_nmos w=2u l=0.5u        $ offset, 1 um2 input pair
XNinb SLB SL tail VSS sg13_lv_nmos w=2u l=0.5u       $ offset, 1 um2 input pair
XPld SL SLB VDD VDD sg13_lv_pmos w=2u l=0.15u        $ 0.3 um2, short for recovery
XPldb SLB SL VDD VDD sg13_lv_pmos w=2u l=0.15u       $ 0.3 um2, short for recovery
XNtail tail SAE VSS VSS sg13_lv_nmos w=1u l=0.13u    $ speed against leakage

* set-reset latch of two NAND2 gates on the sense nodes: SLB low sets, SL low resets
* Both sense nodes sit high outside a read, so the latch holds without a clock.
* The sense nodes drive the foot of each nMOS stack, so that their load does not
* depend on the latch's state. With them on top, the previous Q moved the offset by
* about 12 mV either way.
XPs1 set SLB VDD VDD sg13_lv_pmos w=0.3u l=0.2u      $ sense node load, matched; L 0.2 for leakage
XPs2 set rst VDD VDD sg13_lv_pmos w=0.3u l=0.2u      $ L 0.2 for leakage
XNs1 ns SLB VSS VSS sg13_lv_nmos w=0.5u l=0.13u      $ sense node load, matched
XNs2 set rst ns VSS sg13_lv_nmos w=0.5u l=0.13u      $ short, longer lv nMOS leaks more
XPr1 rst SL VDD VDD sg13_lv_pmos w=0.3u l=0.2u       $ sense node load, matched; L 0.2 for leakage
XPr2 rst set VDD VDD sg13_lv_pmos w=0.3u l=0.2u      $ L 0.2 for leakage
XNr1 nr SL VSS VSS sg13_lv_nmos w=0.5u l=0.13u       $ sense node load, matched
XNr2 rst set nr VSS sg13_lv_nmos w=0.5u l=0.13u      $ short, longer lv nMOS leaks more

* Q driver
XPo Q rst VDD VDD sg13_lv_pmos w=1u l=0.2u           $ drives 10 fF and a gate; L 0.2 for leakage
XNo Q rst VSS VSS sg13_lv_nmos w=0.4u l=0.13u        $ drives 10 fF and a gate
.ends senseamp
