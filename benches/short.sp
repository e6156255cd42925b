Bostrel input current with VOUT shorted to VSS through 1 Ohm, woken from EN
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/ldo.sp
.param vdd=1.8
.param iload=50u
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
rshort vout short 1
vshort short 0 0

* LOAD SINK
* The bench current is mirrored 1:20, so the sink carries nothing at VOUT = 0.
iref 0 nref {iload/20}
xsinkref nref nref 0 0 sg13_hv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xsink sink nref 0 0 sg13_hv_nmos w=800u l=2u ng=20 as=164p ad=152p ps=888.2u pd=807.6u
vload vout sink 0

.save v(ensrc) v(vout) i(vsup) i(vshort)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 4u
if time[length(time)-1] ge 3.99u
  wrdata short.txt v(ensrc) v(vout) i(vsup) i(vshort)
else
  echo "Error: the short transient stopped early"
end
.endc
.end
