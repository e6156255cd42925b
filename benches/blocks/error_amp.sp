* error_amp block testbench, closed around the pass device and divider
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/error_amp.sp
.include ../../cells/pass_device.sp
.include ../../cells/divider.sp
.param vdd=1.8
.temp 27
.option method=gear reltol=1e-4

* SUPPLY AND BIAS
* The bias block is replaced by a 1 uA sink, as it delivers at tt.
vin vin 0 {vdd}
vref vref 0 0.6
iibias ibias 0 1u
veni eni 0 {vdd}
venb enb 0 0

* LOOP
xamp vin 0 vref vin fb vout ibias eni enb gate n1 eni error_amp
xpass vin gate vout eni pass_device
xdiv vout fb 0 divider
rload vout 0 1.2k
xcl vout 0 cap_cmim w=182.6u l=182.6u

.control
set num_threads=1

* FVF RANGE
* VREF is swept so that VOUT sweeps, and the buffer output X is read against VOUT.
dc vref 0.05 0.75 0.005
let slope = deriv(v(xamp.x)) / deriv(v(vout))
meas dc vout_fvf_low find v(vout) when slope=0.5 rise=1
meas dc x_at_nominal find v(xamp.x) when v(vout)=1.2
meas dc y_at_nominal find v(xamp.y) when v(vout)=1.2
meas dc slope_at_nominal find slope when v(vout)=1.2

* OPERATING POINT
op
print v(vout) v(n1) v(gate) v(xamp.x) v(xamp.y) v(xamp.tail) v(xamp.ff) v(xamp.fr)
.endc
.end
