* Dattwin energy per 16-bit read, normal mode
.include spice/dattwin.sp
.include bench/macro_harness.sp
.include bench/stim/energy_mode0.sp
.tran 10p {t_stop_mode0} 0 1n
.end
