* soft_start block testbench
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../cells/soft_start.sp
.param vdd=1.8 ibias=1u
.temp 27
.option method=gear reltol=1e-4

* SUPPLIES
vin vin 0 {vdd}
vbench supply 0 {vdd}

* ENABLE
* ENB falls at 0.2 us and rises again at 3.2 us.
venb enbsource 0 pulse({vdd} 0 200n 10n 10n 3u 20u)
renb enbsource enb 1k

* BIAS CURRENT
* The bias is modelled as an hv NMOS sink that turns on 100 ns after ENB falls and off with ENB.
iref supply nref pwl(0 0 300n 0 320n {ibias} 3.2u {ibias} 3.22u 0)
xmref nref nref 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsink sink nref 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vsense ibias sink 0

* DEVICE UNDER TEST
vref vref 0 0.6
xdut vin 0 ibias enb vref ramp soft_start
xgate ramp 0 cap_cmim w=5.75u l=5.75u ; 50 fF error amplifier input gate

.control
set num_threads=1
tran 2n 8u

* RAMP
meas tran t_start when v(ramp)=0.01 rise=1
meas tran t_low when v(ramp)=0.1 rise=1
meas tran t_high when v(ramp)=0.5 rise=1
meas tran t_end when v(ramp)=0.6 rise=1
meas tran v_bias_on find v(ramp) at=300n
meas tran v_enabled find v(ramp) at=3u

* CURRENTS
meas tran i_enabled avg i(vin) from=2.5u to=3u
meas tran i_bias avg i(vsense) from=2.5u to=3u
meas tran i_off_start avg i(vin) from=50n to=150n
meas tran i_off_end avg i(vin) from=7u to=8u

* DISCHARGE
meas tran t_empty when v(ramp)=0.01 fall=1

let ramp_rate_v_per_us = 0.4 / (t_high - t_low) * 1e-6
let t_ramp_from_bias_us = (t_end - 300n) * 1e6
let t_ramp_from_enb_us = (t_end - 200n) * 1e6
let ramp_delay_ns = (t_start - 300n) * 1e9
let ramp_at_bias_on_mv = v_bias_on * 1e3
let ramp_enabled_v = v_enabled
let i_extra_ua = (-i_enabled - i_bias) * 1e6
let i_shutdown_na = -i_off_start * 1e9
let i_after_disable_na = -i_off_end * 1e9
let t_discharge_ns = (t_empty - 3.2u) * 1e9
echo "ramp_rate_v_per_us = $&ramp_rate_v_per_us"
echo "t_ramp_from_bias_us = $&t_ramp_from_bias_us"
echo "t_ramp_from_enb_us = $&t_ramp_from_enb_us"
echo "ramp_delay_ns = $&ramp_delay_ns"
echo "ramp_at_bias_on_mv = $&ramp_at_bias_on_mv"
echo "ramp_enabled_v = $&ramp_enabled_v"
echo "i_extra_ua = $&i_extra_ua"
echo "i_shutdown_na = $&i_shutdown_na"
echo "i_after_disable_na = $&i_after_disable_na"
echo "t_discharge_ns = $&t_discharge_ns"
.endc
.end
