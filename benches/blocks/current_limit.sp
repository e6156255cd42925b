* current_limit block testbench, closed around the error amplifier, pass device and divider
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/current_limit.sp
.include ../../cells/error_amp.sp
.include ../../cells/pass_device.sp
.include ../../cells/divider.sp
.param vdd=1.8
.temp 27
.option method=gear reltol=1e-4

* SUPPLY AND BIAS
* The bias block is replaced by two 1 uA sinks, as it delivers at tt. RAMP sits at its clamp.
vin vin 0 {vdd}
vref vref 0 0.6
vramp ramp 0 1.05
iibias ibias 0 1u
iiblim iblim 0 1u
veni eni 0 {vdd}
venb enb 0 0

* LOOP
xamp vin 0 vref ramp fb vout ibias eni enb gate n1 eni error_amp
xpass vin gate drain eni pass_device
vpass drain vout 0
xdiv vout fb 0 divider
xcl vout 0 cap_cmim w=182.6u l=182.6u

* LIMIT
* The replica gate is reached through vbreak, which opens the limit loop for AC only.
* The ammeters take the limit's own currents from VIN and VOUT.
vlimin vin limin 0
vlimout vout limout 0
vbreak replica gate dc 0 ac 0
xlim limin 0 vref replica limout iblim eni enb n1 current_limit

* LOAD
* A resistor through an ammeter, and a 1 Ohm short closed at 1 us in the transient.
vload vout loaded 0
rload loaded 0 240
sshort vout shorted close 0 short_switch
vshort shorted 0 0
vclose close 0 pulse(0 1 1u 1n 1n 1 2)
.model short_switch sw vt=0.5 vh=0 ron=1 roff=1g

.control
set num_threads=1

* LIGHT LOAD
* 50 uA of load. The limit must be off and draw little.
alter rload = 24k
op
let ilim_vin_ua = i(vlimin)*1e6
let ilim_vout_ua = i(vlimout)*1e6
let sense_light = v(xlim.sense)
print ilim_vin_ua ilim_vout_ua sense_light

* KNEE
* The load resistor is swept down from 5 mA, and the knee is where VOUT has fallen 5 %.
dc rload 240 60 -0.25
meas dc vout_start find v(vout) at=240
let vout_knee = 0.95*vout_start
meas dc knee find i(vload) when v(vout)=vout_knee fall=1
meas dc r_knee find res-sweep when v(vout)=vout_knee fall=1
let knee_ma = knee*1e3
set knee_load = "$&r_knee"
print knee_ma

* SHORT
alter rload = 1
op
let short_ma = i(vload)*1e3
let sense_short = v(xlim.sense)
let n1_short = v(n1)
print short_ma sense_short n1_short

* LOOP GAIN IN THE SHORT
* The break sits at the replica gate, which draws no DC current, so the loop gain is -v(gate)/v(replica).
* Where the drive chain runs out before the limit acts, as at ss_cold, the loop gain stays below 1.
alter @vbreak[acmag] = 1
ac dec 40 1k 10g
let loop = -v(gate)/v(replica)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac loop_short_db find loop_db at=1k
print loop_short_db
if loop_short_db > 0
  meas ac crossover_short when loop_db=0 fall=1
  meas ac phase_short find loop_phase at=crossover_short
  meas ac inversion_short when loop_phase=-180 fall=1
  meas ac gain_inversion_short find loop_db at=inversion_short
  let pm_short_deg = 180 + phase_short
  let gm_short_db = -gain_inversion_short
  let crossover_short_mhz = crossover_short/1e6
  print pm_short_deg gm_short_db crossover_short_mhz
end

* LOOP GAIN AT THE KNEE
* The limit has only begun to act here, and its loop gain may stay below 1.
alter rload = $knee_load
op
ac dec 40 1k 10g
let loop = -v(gate)/v(replica)
let loop_db = db(loop)
meas ac loop_knee_db find loop_db at=1k
print loop_knee_db
alter @vbreak[acmag] = 0

* SETTLING IN THE SHORT
* From 5 mA, the short closes at 1 us and the output capacitor empties into it. The pass
* current settles when it last lies more than 5 % from its average over the last microsecond.
alter rload = 240
tran 1n 6u
meas tran pass_final avg i(vpass) from=5u to=6u
meas tran pass_peak max i(vpass) from=1u to=6u
let outside = abs(i(vpass) - pass_final) gt 0.05*pass_final
let t_settle_us = (vecmax(time*outside) - 1u)*1e6
let pass_peak_ma = pass_peak*1e3
let pass_final_ma = pass_final*1e3
print pass_peak_ma pass_final_ma t_settle_us
.endc

.end
