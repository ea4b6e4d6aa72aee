* Dattwin read access time, CLK to the last Q bit, normal mode
.include spice/dattwin.sp
.include bench/macro_harness.sp
.include bench/stim/access_mode0.sp
.tran 10p {t_stop_mode0} 0 1n
.end
