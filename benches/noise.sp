Bostrel output noise density at 1 mA load
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/ldo.sp
.param vdd=1.8
.param iload=1m
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCE
* The source resistors are made silent, so that the figure is the regulator's own noise.
* The kit's rppd units do make noise in .noise: a lone 15 kOhm unit gives 4kTR within
* 0.1 % at 27 C with no current, and flicker noise on top when it carries current.
vsup vsrc 0 {vdd}
rsup vsrc vin 0.1 noisy=0
vref vrsrc 0 dc 0.6 ac 1
rref vrsrc vref 10k noisy=0

* ENABLE
ven ensrc 0 1.0
ren ensrc en 1k noisy=0

* REGULATOR
xdut vin 0 en vref vout ldo
xcl vout 0 cap_cmim w=182.6u l=182.6u

* The operating point can fail unless it starts from the regulated output.
.nodeset v(vout)=1.2

* LOAD SINK
* The bench current is mirrored 1:20, so the sink carries nothing at VOUT = 0.
iref 0 nref {iload/20}
xsinkref nref nref 0 0 sg13_hv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xsink sink nref 0 0 sg13_hv_nmos w=800u l=2u ng=20 as=164p ad=152p ps=888.2u pd=807.6u
vload vout sink 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
* The self-biased reference also has a zero-current solution, so the post script
* accepts the noise result only where VOUT shows that the loop is regulating.
op
let vout_op = v(vout)
wrdata noise_op.txt vout_op
destroy all

noise v(vout) vref dec 20 1 10meg
setplot noise1
if real(frequency[length(frequency)-1]) ge 9.99meg
  wrdata noise.txt onoise_spectrum inoise_spectrum
else
  echo "Error: the noise sweep stopped early"
end
.endc
.end
