Bostrel wake-up from EN and from a supply ramp, 1 mA load
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/ldo.sp
.param vdd=1.8
.param iload=1m
.param supply_ramp=0
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCE
* With supply_ramp = 1 VIN ramps from 0 to vdd between 0.5 and 10.5 us, otherwise it is steady.
vsup vsrc 0 pwl(0 {supply_ramp ? 0 : vdd} 0.5u {supply_ramp ? 0 : vdd} 10.5u {vdd})
rsup vsrc vin 0.1
vref vrsrc 0 0.6
rref vrsrc vref 10k

* ENABLE
* EN rises at 1 us, or is held at 1.0 V through the supply ramp.
ven ensrc 0 pulse({supply_ramp ? 1.0 : 0.3} 1.0 1u 10n 10n 1 2)
ren ensrc en 1k

* REGULATOR
xdut vin 0 en vref vout ldo
xcl vout 0 cap_cmim w=182.6u l=182.6u

* LOAD SINK
* The bench current is mirrored 1:20, so the sink carries nothing at VOUT = 0.
iref 0 nref {iload/20}
xsinkref nref nref 0 0 sg13_hv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xsink sink nref 0 0 sg13_hv_nmos w=800u l=2u ng=20 as=164p ad=152p ps=888.2u pd=807.6u
vload vout sink 0

.save v(ensrc) v(vout)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* WAKE FROM EN
tran 2n 7u
if time[length(time)-1] ge 6.99u
  wrdata wake_enable.txt v(ensrc) v(vout)
else
  echo "Error: the wake transient stopped early"
end
destroy all

* SUPPLY RAMP WITH EN HIGH
alterparam supply_ramp=1
reset
tran 2n 16u
if time[length(time)-1] ge 15.99u
  wrdata wake_supply.txt v(vout)
else
  echo "Error: the supply-ramp transient stopped early"
end
.endc
.end
