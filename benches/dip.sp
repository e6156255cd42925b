Bostrel supply dip with EN high, by default to 1.1 V at 1 mA
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/ldo.sp
.param vdd=1.8
.param iload=1m
.param vdip=1.1
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCE
* VIN dips from vdd to vdip between 6 and 7 us, stays there to 11 us and returns by 12 us.
vsup vsrc 0 pwl(0 {vdd} 6u {vdd} 7u {vdip} 11u {vdip} 12u {vdd})
rsup vsrc vin 0.1
vref vrsrc 0 0.6
rref vrsrc vref 10k

* ENABLE
ven ensrc 0 pulse(0.3 1.0 1u 10n 10n 1 2)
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

.save v(vout)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 20u
if time[length(time)-1] ge 19.99u
  wrdata dip.txt v(vout)
else
  echo "Error: the dip transient stopped early"
end
.endc
.end
