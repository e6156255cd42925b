* rppd noise bench

.lib cornerRES.lib res_typ
.temp 27

* UNITS
* One 15 kOhm divider unit with no current and one carrying 10 uA, as in the divider.
* The 1 GOhm resistors only close the DC path and are made silent.
vquiet quiet_in 0 dc 0 ac 1
xquiet quiet_in quiet 0 rppd w=1u l=58u
rquiet quiet 0 1g noisy=0
vbiased biased_in 0 dc 0 ac 1
xbiased biased_in biased 0 rppd w=1u l=58u
rbiased biased 0 1g noisy=0
ibiased biased 0 10u

.control
set num_threads=1
op
let resistance = -v(biased)/10u
noise v(quiet) vquiet dec 10 10 1meg
noise v(biased) vbiased dec 10 10 1meg

* FIGURES
* Each noise run makes a spectrum plot and a totals plot, so the spectra are noise1 and noise3.
* 4kTR is taken from the measured resistance of the unit, against the density without current,
* and with 10 uA the unit adds 1/f noise, here at 10 Hz and 100 kHz.
setplot noise3
let r_kohm = op1.resistance/1e3
let thermal_nv = sqrt(4*boltz*(27 + 273.15)*op1.resistance)*1e9
let rppd_nv = noise1.onoise_spectrum[40]*1e9
let ratio = rppd_nv/thermal_nv
let biased_10hz_nv = onoise_spectrum[0]*1e9
let biased_100khz_nv = onoise_spectrum[40]*1e9
print r_kohm thermal_nv rppd_nv ratio biased_10hz_nv biased_100khz_nv
if ratio < 0.98 or ratio > 1.02
  echo "Error: the rppd unit does not make 4kTR of thermal noise"
  quit 1
end
.endc

.end
