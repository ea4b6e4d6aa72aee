* Dattwin energy per 16-bit read, whole macro
.include spice/dattwin.sp
.include bench/macro_harness.sp
.param mode=0

.if (mode == 0)
.include bench/stim/energy_mode0.sp
.elseif (mode == 1)
.include bench/stim/energy_mode1.sp
.else
.include bench/stim/energy_mode2.sp
.endif

.tran 10p {mode == 0 ? t_stop_mode0 : (mode == 1 ? t_stop_mode1 : t_stop_mode2)} 0 1n
.end
