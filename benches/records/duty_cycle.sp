Bostrel sensor duty cycle, ten cycles of 100 us
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/ldo.sp
.param vdd=1.8
.param ilight=50u iheavy=5m
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCE
vsup vsrc 0 {vdd}
rsup vsrc vin 0.1
vref vrsrc 0 0.6
rref vrsrc vref 10k

* ENABLE
* EN is high from 5 to 32 us of every cycle, driven from the chip's VIN logic.
ven ensrc 0 pulse(0 {vdd} 5u 10n 10n 27u 100u)
ren ensrc en 1k

* REGULATOR
xdut vin 0 en vref vout ldo
xcl vout 0 cap_cmim w=182.6u l=182.6u

* LOAD SINK
* The readout draws 5 mA from 8 to 29 us with 1 us edges. The mirrored sink carries nothing at VOUT = 0.
iref 0 nref pulse({ilight/20} {iheavy/20} 8u 1u 1u 20u 100u)
xsinkref nref nref 0 0 sg13_hv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xsink sink nref 0 0 sg13_hv_nmos w=800u l=2u ng=20 as=164p ad=152p ps=888.2u pd=807.6u
vload vout sink 0

.save v(vout) i(vsup) i(vload)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 1m
if time[length(time)-1] ge 0.999m
  wrdata duty_cycle.txt v(vout) i(vsup) i(vload)
else
  echo "Error: the transient stopped early"
end
.endc
.end
