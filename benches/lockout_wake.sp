Bostrel under-voltage lockout release after a wake from EN
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/enable.sp
.include ../cells/bias.sp
.include ../cells/lockout.sp
.param vwake=1.62
.option method=gear reltol=1e-4

* REFERENCE
vref vrsrc 0 0.6
rref vrsrc vref 10k

* WAKE
* EN rises at 1 us with VIN at vwake, the lowest supply. The bias output is read through vbias.
vwake wakesrc 0 {vwake}
rwake wakesrc vin 0.1
ven ensrc 0 pulse(0 1.0 1u 10n 10n 1 2)
ren ensrc en 1k
xen vin 0 en eni enb enable
xbias vin 0 eni enb ibamp ibss iblim ibuv ibff bias
vbias ibias ibuv 0
xuv vin 0 vref ibias eni enb run runb lockout
cw ibias 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 3u
if time[length(time)-1] ge 2.99u
  wrdata lockout_wake.txt v(ensrc) v(run) i(vbias)
else
  echo "Error: the wake transient stopped early"
end
.endc
.end
