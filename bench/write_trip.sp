Dattwin high-speed write trip of one pair, storage nodes against the bitline

* The pair and its ramp are those of bench/wtp.sp: written with a 1 (BLB low),
* then BLB back at VDD and BL falling slowly from VDD. A transient, because a DC
* sweep restarts from gmin stepping after the first row flips and can flip the
* other row early.
VDD vdd 0 {vdd}
VWLA wla 0 {vdd}
VWLB wlb 0 {vdd}
VCTRLB ctrlb 0 0
Xr0 bl blb wla ctrlb x1 x0 vdd 0 bitcell7t
Xr1 blb bl wlb ctrlb x0 x1 vdd 0 bitcell7t

.param settle=20n ramp=4u
VBL bl 0 pwl(0 {vdd} {settle} {vdd} {settle+ramp} 0)
VBLB blb 0 pwl(0 0 {settle/2} {vdd})

.csparam vsupply={vdd}
.csparam finish={settle+ramp}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(bl) v(xr0.q) v(x0) v(xr1.q) v(x1)

* ties on (high-speed write), then ties off
tran 100p $&finish 0 1n
wrdata write_trip_ties_on.txt v(bl) v(xr0.q) v(x0) v(xr1.q) v(x1)
alter vctrlb dc=$&vsupply
tran 100p $&finish 0 1n
wrdata write_trip_ties_off.txt v(bl) v(xr0.q) v(x0) v(xr1.q) v(x1)
quit
.endc
.end
