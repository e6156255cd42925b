Bostrel main function: wake, load step to 5 mA and back, sleep, second wake
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/ldo.sp
.param vdd=1.8
.param ilight=50u iheavy=5m
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCE
vsup vsrc 0 {vdd}
rsup vsrc vin 0.1
vref vrsrc 0 0.6
rref vrsrc vref 10k

* ENABLE
* EN is high from 1 to 16 us and again from 24 us.
ven ensrc 0 pulse(0.3 1.0 1u 10n 10n 15u 23u)
ren ensrc en 1k

* REGULATOR
xdut vin 0 en vref vout ldo
xcl vout 0 cap_cmim w=182.6u l=182.6u

* LOAD SINK
* The bench current is mirrored 1:20, so the sink carries nothing at VOUT = 0.
* It steps to 5 mA from 6 to 7 us and back from 11 to 12 us.
iref 0 nref pwl(0 {ilight/20} 6u {ilight/20} 7u {iheavy/20} 11u {iheavy/20} 12u {ilight/20})
xsinkref nref nref 0 0 sg13_hv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xsink sink nref 0 0 sg13_hv_nmos w=800u l=2u ng=20 as=164p ad=152p ps=888.2u pd=807.6u
vload vout sink 0

.save v(vout)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 29u
if time[length(time)-1] ge 28.99u
  wrdata function.txt v(vout)
else
  echo "Error: the function transient stopped early"
end
.endc
.end
