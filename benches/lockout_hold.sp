Bostrel under-voltage lockout held at 1.1 V and through a supply ramp with EN high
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

* HOLD AT 1.1 V
vlow lowsrc 0 1.1
rlow lowsrc vin_low 0.1
ven_low ensrc_low 0 pulse(0 1.0 1u 10n 10n 1 2)
ren_low ensrc_low en_low 1k
xen_low vin_low 0 en_low eni_low enb_low enable
xbias_low vin_low 0 eni_low enb_low ibamp_low ibss_low iblim_low ibuv_low ibff_low bias
xuv_low vin_low 0 vref ibuv_low eni_low enb_low run_low runb_low lockout
cw_low ibuv_low 0 10f

* SUPPLY RAMP
* VIN rises from 0 to vdd in 10 us with EN held at 1.0 V.
vsupply supplysrc 0 pwl(0 0 1u 0 11u {vdd})
rsupply supplysrc vin_supply 0.1
ven_supply ensrc_supply 0 1.0
ren_supply ensrc_supply en_supply 1k
xen_supply vin_supply 0 en_supply eni_supply enb_supply enable
xbias_supply vin_supply 0 eni_supply enb_supply ibamp_supply ibss_supply iblim_supply ibuv_supply ibff_supply bias
xuv_supply vin_supply 0 vref ibuv_supply eni_supply enb_supply run_supply runb_supply lockout
cw_supply ibuv_supply 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 12u
if time[length(time)-1] ge 11.99u
  wrdata lockout_hold.txt v(vin_low) v(run_low) v(vin_supply) v(run_supply)
else
  echo "Error: the hold transient stopped early"
end
.endc
.end
