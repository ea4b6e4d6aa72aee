Dattwin read butterfly of one pair, the accessed row's inverters swept

* Row 2k is row 0 (WLA, idle) and row 2k+1 is row 1 (WLB, accessed), connected as
* in bench/snm.sp. VIN drives both inputs of the accessed row, so its two curves
* are X1 against VIN in Q1's place and Q1 against VIN in X1's place. The idle row
* holds the stored bit 1 (Q1 low) with its inputs on fixed sources, so with the ties
* on only the bit-1 lobe is a margin. Each curve is one DC sweep with no loop left.
VDD vdd 0 {vdd}
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
VWLA wla 0 0
VWLB wlb 0 {vdd}
VCTRLB ctrlb 0 0
VIN in 0 0
VX0 x0_in 0 0
VQ0 q0_in 0 {vdd}

Xr0l x0_in q0 bl wla vdd 0 bitcell7t_half
Xr0r q0_in x0 blb wla vdd 0 bitcell7t_half
Xr0t q0 x1 ctrlb vdd bitcell7t_tie
Xr1l in q1 blb wlb vdd 0 bitcell7t_half
Xr1r in x1 bl wlb vdd 0 bitcell7t_half
Xr1t q1 x0 ctrlb vdd bitcell7t_tie

* signoff supplies spice/bitcell7t.sp only to a deck that instantiates
* bitcell7t itself, so one whole cell sits here, unpowered and apart
Xspare 0 0 0 0 0 spare 0 0 bitcell7t

.save v(in) v(q1) v(x1)
.csparam vsupply={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* ties on (dependable read), then ties off (a 7T cell, as in normal mode)
dc vin 0 $&vsupply 1m
wrdata butterfly_ties_on.txt v(in) v(q1) v(x1)
alter vctrlb dc=$&vsupply
dc vin 0 $&vsupply 1m
wrdata butterfly_ties_off.txt v(in) v(q1) v(x1)
quit
.endc
.end
