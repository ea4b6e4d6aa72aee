* Dattwin back-to-back cycles at the minimum period, whole macro
.include spice/dattwin.sp
.include bench/macro_harness.sp

* This bench reads logic levels only, so it trades some timing accuracy for
* fewer time points with a looser reltol. The access and energy benches keep
* the sign-off default. trtol = 10 as well stopped the cycle bench at sf with
* 'timestep too small' 0.2 ns after an input change. On the extracted array,
* TMAX 1 ns stopped it at ss in dependable mode at a CLK edge (the CLK buffer's
* inner node), so its TMAX is 500 ps.
.option reltol=2e-3
.param mode=0
.csparam run_mode={mode}

.if (mode == 0)
.include bench/stim/cycle_mode0.sp
.elseif (mode == 1)
.include bench/stim/cycle_mode1.sp
.else
.include bench/stim/cycle_mode2.sp
.endif

.tran 20p {mode == 0 ? t_stop_mode0 : (mode == 1 ? t_stop_mode1 : t_stop_mode2)} 0 500p
.end
