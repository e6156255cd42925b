Bostrel bias start-up from zero currents, after EN and after a supply ramp
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cells/ldo.sp
.param vdd=1.8
.param supply_ramp=0
.option method=gear reltol=1e-4

* SUPPLY
* With supply_ramp = 1 VIN ramps from 0 to vdd between 0.5 and 10.5 us, otherwise it is steady.
vsup vsrc 0 pwl(0 {supply_ramp ? 0 : vdd} 0.5u {supply_ramp ? 0 : vdd} 10.5u {vdd})
rsup vsrc vin 0.1

* ENABLE
* EN rises at 1 us, or is held at 1.0 V through the supply ramp.
ven ensrc 0 pulse({supply_ramp ? 1.0 : 0.3} 1.0 1u 10n 10n 1 2)
ren ensrc en 1k

* ENABLE AND BIAS
xen vin 0 en eni enb enable
xbias vin 0 eni enb ibamp ibss iblim ibuv ibff bias

* BIAS LOADS
* Each output sinks from the diode-connected PMOS that its user has, through an ammeter.
xampload ampdiode ampdiode vin vin sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vamp ampdiode ibamp 0
xssload ssdiode ssdiode vin vin sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vsoft ssdiode ibss 0
xlimload iblim iblim vin vin sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xuvload ibuv ibuv vin vin sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xffload ibff ibff vin vin sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.save v(ensrc) v(vin) i(vamp)

* The nominal current is IBAMP averaged over the last microsecond of each run (scripts/measure.py),
* so each transient must run on well past the start-up.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* START FROM EN
tran 1n 4u
if time[length(time)-1] ge 3.99u
  wrdata startup_enable.txt v(ensrc) i(vamp)
else
  echo "Error: the enable transient stopped early"
end
destroy all

* SUPPLY RAMP WITH EN HIGH
alterparam supply_ramp=1
reset
tran 1n 14u
if time[length(time)-1] ge 13.99u
  wrdata startup_supply.txt v(vin) i(vamp)
else
  echo "Error: the supply-ramp transient stopped early"
end
.endc
.end
