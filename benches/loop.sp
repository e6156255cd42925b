Bostrel loop gain by Tian's method, breaks at VOUT and at the FB pin
.include ../cells/ldo.sp

* SUPPLY, REFERENCE, ENABLE
vsup vsrc 0 {vdd}
rsup vsrc vin 0.1
vref vrsrc 0 0.6
rref vrsrc vref 10k
ven ensrc 0 1.0
ren ensrc en 1k

* OUTPUT CAPACITOR AND LOAD SINK
xcl vout 0 cap_cmim w=182.6u l=182.6u
iref 0 nref 5u
xld1 nref nref 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
vload vout sink 0
xld2 sink nref 0 0 sg13_hv_nmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u

* BREAKS
* Each break is a 0 V source from the loop input side to the returned side, with a
* current source into the returned side. The unused break stays shorted and silent.
xdut vin 0 en vref vout drain tap fb ldo_core
vbo vout drain dc 0 ac 0
ibo 0 drain dc 0 ac 0
vbf fb tap dc 0 ac 0
ibf 0 tap dc 0 ac 0

* The operating point fails at tt unless it starts from the regulated output.
.nodeset v(vout)=1.2

.control
set wr_singlescale
set wr_vecnames
foreach load 50u 100u 200u 500u 1m 2m 5m
  let iref_value = $load / 10
  alter iref dc = iref_value
  op
  let vout_op = v(vout)
  wrdata loop_op_{$load}.txt vout_op

  * break at VOUT
  alter @vbo[acmag] = 1
  ac dec 20 100 1g
  let vinj = v(vout)
  let vret = v(drain)
  set voltage_plot = $curplot
  alter @vbo[acmag] = 0
  alter @ibo[acmag] = 1
  ac dec 20 100 1g
  let vinj = {$voltage_plot}.vinj
  let vret = {$voltage_plot}.vret
  let iprobe = i(vbo)
  wrdata loop_vout_{$load}.txt vinj vret iprobe
  alter @ibo[acmag] = 0

  * break at the FB pin
  alter @vbf[acmag] = 1
  ac dec 20 100 1g
  let vinj = v(fb)
  let vret = v(tap)
  set voltage_plot = $curplot
  alter @vbf[acmag] = 0
  alter @ibf[acmag] = 1
  ac dec 20 100 1g
  let vinj = {$voltage_plot}.vinj
  let vret = {$voltage_plot}.vret
  let iprobe = i(vbf)
  wrdata loop_fb_{$load}.txt vinj vret iprobe
  alter @ibf[acmag] = 0
  destroy all
end
.endc
.end
