# Model fit: the control stage

The access fit's first stage runs the control block with the real loads of its outputs at 1.08, 1.2 and 1.32 V.

## Supply ramp

The first deck ramped the supply with one 1 ns segment and stopped with 'timestep too small' at 0.7 ns, at node clk, at every supply. The control block's one-shot needs a start from zero, so the deck uses the macro harness's ramp in 50 ps pieces. A trial with a constant supply and `.nodeset` on ACT and RSTB needed dynamic gmin stepping and was slower (61 s against 55 s for three supplies).

## WLEN load

A cheaper deck loaded WLEN with the enable inputs of sixteen wordline drivers (rowdec_wl) in place of the whole row decoder. WLEN then rose only to 0.36 V, and the fit stopped on the missing pulse. In rowdec WLEN drives the two enable gates ENA and ENB and the flag pulse, not the wordline drivers, so the sixteen drivers were a load about seven times too large. The deck holds the whole row decoder again.

## Run time

Three separate runs of the first deck (one per supply, each with its own ramp, 16 columns, the row decoder and 16 write drivers) took 55 s of CPU, and 118 of each run's 383 time points were in the ramp. The deck now ramps once and steps the supply in idle time between the six reads, and leaves out the write drivers, which load only WEN and DL. The stage takes about 30 s, and the fitted access time at tt and 1.2 V moved from 1.2263 to 1.2255 ns.
