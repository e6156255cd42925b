* bias block bench

.include ../../cells/bias.sp
.include ../../cells/enable.sp
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.param vdd=1.8

* ENABLE CASE
vsup sup 0 {vdd}
rsup sup vin 0.1
ven en_source 0 pwl(0 0 2u 0 2.01u 1.0 6u 1.0 6.01u 0)
ren en_source en 1k
xenable vin 0 en eni enb enable
vsense_bias vin vin_bias 0
xbias vin_bias 0 eni enb ibamp ibss iblim ibuv ibff bias
vsense_amp vin vin_amp 0
xload_amp vin_amp ibamp ibamp vin_amp sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vsense_ss vin vin_ss 0
xload_ss vin_ss ibss ibss vin_ss sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vsense_lim vin vin_lim 0
xload_lim vin_lim iblim iblim vin_lim sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_uv vin ibuv ibuv vin sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ff vin ibff ibff vin sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RAMP CASE
* ENI is tied to the supply and ENB to ground, as when EN is held high through a power-up.
vramp ramp_source 0 pwl(0 0 10u {vdd})
rramp ramp_source vin_ramp 0.1
xbias_ramp vin_ramp 0 vin_ramp 0 ibamp_ramp ibss_ramp iblim_ramp ibuv_ramp ibff_ramp bias
vsense_ramp vin_ramp vin_amp_ramp 0
xload_amp_ramp vin_amp_ramp ibamp_ramp ibamp_ramp vin_amp_ramp sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ss_ramp vin_ramp ibss_ramp ibss_ramp vin_ramp sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_lim_ramp vin_ramp iblim_ramp iblim_ramp vin_ramp sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_uv_ramp vin_ramp ibuv_ramp ibuv_ramp vin_ramp sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_ff_ramp vin_ramp ibff_ramp ibff_ramp vin_ramp sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vin) v(eni) v(vin_ramp) i(vsense_bias) i(vsense_amp) i(vsense_ss) i(vsense_lim) i(vsense_ramp)
tran 1n 14u

* NOMINAL OUTPUT
* Each case takes its nominal from its own last microsecond, before EN falls at 6 us and at the
* end of the run. A nominal outside 0.4 to 2 uA is a dead or runaway core and stops the bench.
meas tran iamp avg i(vsense_amp) from=5u to=6u
meas tran iss avg i(vsense_ss) from=5u to=6u
meas tran ilim avg i(vsense_lim) from=5u to=6u
meas tran iamp_ramp avg i(vsense_ramp) from=13u to=14u
if iamp < 0.4u or iamp > 2u or iamp_ramp < 0.4u or iamp_ramp > 2u
  echo "Error: IBAMP ends outside 0.4 to 2 uA, so the bias core is not running"
  quit 1
end
let i90_enable = 0.9*iamp
let i90_ramp = 0.9*iamp_ramp

meas tran vsupply find v(vin) at=1u
let half = vsupply/2
meas tran t_eni when v(eni)=$&half rise=1
meas tran t90_enable when i(vsense_amp)=$&i90_enable rise=last from=2u to=6u
meas tran t90_ramp when i(vsense_ramp)=$&i90_ramp rise=last from=0 to=14u
meas tran vin_at_90 find v(vin_ramp) at=t90_ramp

meas tran icell avg i(vsense_bias) from=5u to=6u
meas tran ipeak max i(vsense_amp) from=2u to=6u
meas tran ioff avg i(vsense_bias) from=7u to=8u

let ibamp_ua = iamp*1e6
let ibss_ua = iss*1e6
let iblim_ua = ilim*1e6
let ibamp_ramp_ua = iamp_ramp*1e6
let ipeak_ua = ipeak*1e6
let icell_ua = icell*1e6
let ioff_na = ioff*1e9
let t_bias_enable_us = (t90_enable - t_eni)*1e6
* A negative ramp time means the output reached 90 % before VIN finished its ramp.
let t_bias_ramp_us = (t90_ramp - 10u)*1e6
print ibamp_ua ibss_ua iblim_ua ibamp_ramp_ua ipeak_ua icell_ua ioff_na
print t_bias_enable_us t_bias_ramp_us vin_at_90
.endc

.end
