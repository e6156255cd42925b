Bostrel terminal voltages through wake, load step, sleep and a supply ramp
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/ldo.sp
.param vdd=1.98
.param ilight=50u iheavy=5m
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCE
* VIN falls to 0 from 20 to 21 us while EN is low, then ramps back to vdd from 23 to 33 us with EN high.
vsup vsrc 0 pwl(0 {vdd} 20u {vdd} 21u 0 23u 0 33u {vdd})
rsup vsrc vin 0.1
vref vrsrc 0 0.6
rref vrsrc vref 10k

* ENABLE
* EN is high from 1 to 16 us (wake, load step), low to 22 us (sleep), then high to the end.
ven ensrc 0 pwl(0 0.3 1u 0.3 1.01u 1.0 16u 1.0 16.01u 0.3 22u 0.3 22.01u 1.0)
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

* LV TERMINALS
* Only the nets of sg13_lv devices are kept. The post script finds every lv device in
* the netlist and fails if one of its nets is missing here, so a new lv device must be added.
.save v(xdut.xcore.xamp.tail) v(xdut.xcore.xamp.ff) v(xdut.xcore.xamp.fr) v(xdut.fb)
.save v(xdut.xcore.ramp) v(vref) v(xdut.xcore.xamp.ot) v(xdut.xcore.xamp.oz)
.save v(xdut.xcore.xuv.tail) v(xdut.xcore.xuv.left) v(xdut.xcore.xuv.right) v(xdut.xcore.xuv.tap)
.save v(xdut.xcore.xuv.vri)

.control
set num_threads=1
set filetype=ascii
tran 2n 40u
if time[length(time)-1] ge 39.99u
  write stress.raw
else
  echo "Error: the stress transient stopped early"
end
.endc
.end
