Dattwin wordline load of one bit cell: gate charge of its two pass gates

* The cell stores a 0 (Q low) with both bitlines precharged, as in a read, and the
* wordline source ramps to VDD. The charge that the source delivers, over VDD, is the
* cell's share of the wordline load, both pass gates together.
.csparam vdd_cs={vdd}
VDD vdd 0 {vdd}
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
VCTRLB ctrlb 0 {vdd}
VWL wl 0 pwl(0 0 0.2n 0 0.7n {vdd} 2n {vdd})
Xcell bl blb wl ctrlb tie x vdd 0 bitcell7t
VTIE tie 0 {vdd}
.ic v(xcell.q)=0 v(x)={vdd}
.save i(vwl)
.tran 1p 2n 0 10p uic
.control
run
meas tran wl_charge integ i(vwl) from=0.1n to=2n
let load_ff = -wl_charge / vdd_cs * 1e15
echo "cell_load_ff = $&load_ff"
quit
.endc
.end
