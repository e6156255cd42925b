Bostrel output against input in dropout, 5 mA load, slow VIN ramp down
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/ldo.sp
.param vdd=1.8
.param iload=5m
.param vtop=1.98 vbottom=1.2
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCE
* The regulator wakes at the corner's vdd, VIN moves to vtop from 3 to 4 us and then falls to
* vbottom at 10 mV/us from 6 to 84 us. The ramp runs downwards, so the regulator leaves
* regulation rather than recovering from dropout.
vsup vsrc 0 pwl(0 {vdd} 3u {vdd} 4u {vtop} 6u {vtop} 84u {vbottom} 86u {vbottom})
rsup vsrc vin 0.1
vref vrsrc 0 0.6
rref vrsrc vref 10k

* ENABLE
ven ensrc 0 pulse(0.3 1.0 0.2u 10n 10n 1 2)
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

.save v(vin) v(vout) i(vload)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 86u
if time[length(time)-1] ge 85.99u
  wrdata dropout.txt v(vin) v(vout) i(vload)
else
  echo "Error: the dropout transient stopped early"
end
.endc
.end
