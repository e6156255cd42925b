Bostrel under-voltage lockout thresholds and current
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/enable.sp
.include ../cells/bias.sp
.include ../cells/lockout.sp
.param vdd=1.8
.option method=gear reltol=1e-4

* REFERENCE
vref vrsrc 0 0.6
rref vrsrc vref 10k

* THRESHOLDS
* EN is high throughout. The current is read at vdd. Each DC sweep starts from the solution at
* the step before, so RUN keeps its state until the comparator turns, and the sweep from 1.65 V
* down and back reads both thresholds without the comparator's delay.
vramp vin_ramp 0 dc {vdd}
ven_ramp en_ramp 0 dc 1.0
xen_ramp vin_ramp 0 en_ramp eni_ramp enb_ramp enable
xbias_ramp vin_ramp 0 eni_ramp enb_ramp ibamp_ramp ibss_ramp iblim_ramp ibuv_ramp ibff_ramp bias
vsense_ramp vin_ramp vin_uv_ramp 0
xuv_ramp vin_uv_ramp 0 vref ibuv_ramp eni_ramp enb_ramp run_ramp runb_ramp lockout

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata lockout_current.txt v(vin_ramp) v(run_ramp) i(vsense_ramp)
dc vramp 1.65 1.45 -1m
wrdata lockout_down.txt v(vin_ramp) v(run_ramp)
dc vramp 1.45 1.65 1m
wrdata lockout_up.txt v(vin_ramp) v(run_ramp)
.endc
.end
