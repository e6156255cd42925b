Bostrel error amplifier regulating through the pass device and divider at 1 mA
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/error_amp.sp
.include ../../cells/pass_device.sp
.include ../../cells/divider.sp
.param vdd=1.8
.param iload=1m
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCE
vsup vsrc 0 {vdd}
rsup vsrc vin 0.1
vref vrsrc 0 0.6
rref vrsrc vref 10k

* CONTROLS
* RAMP sits at its clamp, VREF + 0.45 V, and the enables are asserted.
vramp ramp 0 1.05
veni eni 0 {vdd}
venb enb 0 0

* BIAS
* The amplifier's 1 uA is sunk by a kit NMOS mirror, as the bias block delivers it.
ibref vin nbias 1u
xnbref nbias nbias 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnbout ibias nbias 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* LOOP
xamp vin 0 vref ramp fb vout ibias eni enb gate n1 eni error_amp
xpass vin gate vout eni pass_device
xdiv vout fb 0 divider
xcl vout 0 cap_cmim w=182.6u l=182.6u

* LOAD SINK
* The bench current is mirrored 1:20, as in the regulator benches.
iref 0 nref {iload/20}
xsinkref nref nref 0 0 sg13_hv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xsink vout nref 0 0 sg13_hv_nmos w=800u l=2u ng=20 as=164p ad=152p ps=888.2u pd=807.6u

.control
set num_threads=1
op
let vout_1ma = v(vout)
print vout_1ma
.endc
.end
