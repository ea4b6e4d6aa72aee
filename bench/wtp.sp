Dattwin high-speed write-trip voltage of one pair

* Row 2k is xr0 and row 2k+1 is xr1, with its bitlines swapped and the ties
* crossed as in array7t. Both wordlines are high (high-speed write).
VDD vdd 0 {vdd}
VWLA wla 0 {vdd}
VWLB wlb 0 {vdd}
VCTRLB ctrlb 0 0
Xr0 bl blb wla ctrlb x1 x0 vdd 0 bitcell7t
Xr1 blb bl wlb ctrlb x0 x1 vdd 0 bitcell7t

* The pair is first written with a 1 (BLB pulled low, BL-side nodes high),
* then BLB returns to VDD and BL falls slowly from VDD, which writes the 0
* whose trip point we want. The ramp is a transient rather than a DC sweep:
* in a DC sweep the first row to flip (untied) makes ngspice restart from gmin
* stepping, which can flip the other row early and read its trip high.
* At 0.27 mV/ns a flip lags its DC point by under 1 mV, on the low side.
.param settle=20n ramp=4u
VBL bl 0 pwl(0 {vdd} {settle} {vdd} {settle+ramp} 0)
VBLB blb 0 pwl(0 0 {settle/2} {vdd})

.csparam vsupply={vdd}
.csparam held={settle}
.csparam finish={settle+ramp}

.control
set failed = 0
save v(bl) v(xr0.q) v(x0) v(xr1.q) v(x1)

* The pair must still hold the 1 when BL starts to fall and hold the 0 at
* the end, or nothing is printed.
foreach off 0 1
  if $off = 1
    alter vctrlb dc=$&vsupply
  end
  tran 100p $&finish 0 1n
  meas tran start0 find v(xr0.q) at=$&held
  meas tran start0b find v(x0) at=$&held
  meas tran start1 find v(xr1.q) at=$&held
  meas tran start1b find v(x1) at=$&held
  let limit = 0.5*vsupply
  if start0 - start0b < limit
    set failed = 1
    echo "wtp: ties off $off, row 2k did not hold the first write"
  end
  if start1b - start1 < limit
    set failed = 1
    echo "wtp: ties off $off, row 2k+1 did not hold the first write"
  end
  let row0 = v(xr0.q) - v(x0)
  let row1 = v(x1) - v(xr1.q)
  let last = length(row0) - 1
  if row0[last] > -limit
    set failed = 1
    echo "wtp: ties off $off, row 2k never flipped"
  end
  if row1[last] > -limit
    set failed = 1
    echo "wtp: ties off $off, row 2k+1 never flipped"
  end
  meas tran trip_row0 find v(bl) when v(xr0.q)=v(x0) cross=1
  meas tran trip_row1 find v(bl) when v(x1)=v(xr1.q) cross=1

  * both rows' trip points are printed; tools/measure.py takes the pair's
  if $failed = 0
    let trip_one = 1000*trip_row0
    let trip_two = 1000*trip_row1
    if $off = 0
      set tied_one = "$&trip_one"
      set tied_two = "$&trip_two"
    else
      set untied_one = "$&trip_one"
      set untied_two = "$&trip_two"
    end
  end
end

if $failed = 0
  echo "wtp_row0_tied_mv = $tied_one"
  echo "wtp_row1_tied_mv = $tied_two"
  echo "wtp_row0_untied_mv = $untied_one"
  echo "wtp_row1_untied_mv = $untied_two"
end
quit
.endc
.end
