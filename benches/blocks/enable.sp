* enable block bench

.include ../../cells/enable.sp
.lib cornerMOShv.lib mos_tt
.temp 27
.param vdd=1.8

vsup sup 0 {vdd}
rsup sup vin 0.1

* EDGES
* EN sits at the worst levels (0.3 V and 1.0 V) first, then swings as VIN logic.
ven en_source 0 pwl(0 0.3 2u 0.3 2.01u 1.0 4u 1.0 4.01u 0.3 5u 0.3 5.01u {vdd} 6u {vdd} 6.01u 0 7u 0)
ren en_source en 1k
vsense vin vin_enable 0
xenable vin_enable 0 en eni enb enable
ceni eni 0 0.3p
cenb enb 0 0.3p

* TRIP POINTS
* A triangle of 0.15 V/us, slow against the gate delays.
vslow slow_source 0 pwl(0 0.2 6u 1.1 12u 0.2)
rslow slow_source en_slow 1k
xenable_slow vin 0 en_slow eni_slow enb_slow enable
ceni_slow eni_slow 0 0.3p
cenb_slow enb_slow 0 0.3p

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vin) v(en) v(eni) v(enb) v(en_slow) v(eni_slow) i(vsense)
tran 1n 12u

meas tran vsupply find v(vin) at=1u
let half = vsupply/2

meas tran t_on_low when v(eni)=$&half rise=1
meas tran t_off_low when v(eni)=$&half fall=1
meas tran t_on_full when v(eni)=$&half rise=2
meas tran t_off_full when v(eni)=$&half fall=2
meas tran tb_on_low when v(enb)=$&half fall=1
meas tran tb_off_low when v(enb)=$&half rise=1

meas tran eni_low find v(eni) at=1.9u
meas tran enb_high find v(enb) at=1.9u
meas tran eni_high find v(eni) at=3.9u
meas tran enb_low find v(enb) at=3.9u

meas tran t_up when v(eni_slow)=$&half rise=1
meas tran t_down when v(eni_slow)=$&half fall=1
meas tran vt_up find v(en_slow) at=t_up
meas tran vt_down find v(en_slow) at=t_down

meas tran iq_low avg i(vsense) from=1u to=2u
meas tran iq_high avg i(vsense) from=3u to=4u

* delays run from the start of each 10 ns source edge
let t_eni_rise_ns = (t_on_low - 2u)*1e9
let t_eni_fall_ns = (t_off_low - 4u)*1e9
let t_enb_fall_ns = (tb_on_low - 2u)*1e9
let t_enb_rise_ns = (tb_off_low - 4u)*1e9
let t_eni_rise_full_ns = (t_on_full - 5u)*1e9
let t_eni_fall_full_ns = (t_off_full - 6u)*1e9
let hysteresis_mv = (vt_up - vt_down)*1e3
let iq_en_high_na = iq_high*1e9
let iq_en_low_na = iq_low*1e9
print vt_up vt_down hysteresis_mv
print eni_low enb_high eni_high enb_low
print t_eni_rise_ns t_eni_fall_ns t_enb_fall_ns t_enb_rise_ns t_eni_rise_full_ns t_eni_fall_full_ns
print iq_en_high_na iq_en_low_na
.endc

.end
