Bostrel recovery from a 1 Ohm short of VOUT to VSS with EN high, 1 mA load
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/ldo.sp
.param vdd=1.8
.param iload=1m
.param release=1u
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCE
vsup vsrc 0 {vdd}
rsup vsrc vin 0.1
vref vrsrc 0 0.6
rref vrsrc vref 10k

* ENABLE
ven ensrc 0 pulse(0.3 1.0 0.2u 10n 10n 1 2)
ren ensrc en 1k

* REGULATOR
xdut vin 0 en vref vout ldo
xcl vout 0 cap_cmim w=182.6u l=182.6u

* SHORT
* A 1 Ohm short closes at 5 us. From 15 us its resistance rises by six decades in the release
* time, evenly on a log scale, then it opens.
vopen open 0 pwl(0 10 4.99u 10 5u 0 15u 0 {15u + release} 1 {15u + release + 1n} 10)
bshort vout 0 i=v(vout) * pow(10, -6 * v(open))

* LOAD SINK
* The bench current is mirrored 1:20, so the sink carries nothing at VOUT = 0.
iref 0 nref {iload/20}
xsinkref nref nref 0 0 sg13_hv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xsink sink nref 0 0 sg13_hv_nmos w=800u l=2u ng=20 as=164p ad=152p ps=888.2u pd=807.6u
vload vout sink 0

.save v(vout) v(open)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* SHORT RELEASED OVER 1 US
tran 2n 25u
if time[length(time)-1] ge 24.99u
  wrdata recovery_slow.txt v(vout)
else
  echo "Error: the recovery transient stopped early"
end
destroy all

* SHORT RELEASED AT ONCE
alterparam release=1n
reset
tran 2n 25u
if time[length(time)-1] ge 24.99u
  wrdata recovery_fast.txt v(vout)
else
  echo "Error: the fast recovery transient stopped early"
end
.endc
.end
