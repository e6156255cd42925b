* Cells of the known-answer case
.subckt amp VIN VSS INP INN OUT
xtail tail bias VSS VSS sg13_hv_nmos w=1u l=1u ng=1
xin1 x INP tail VSS sg13_lv_nmos w = 1u l = 0.13u
xin2 OUT INN tail VSS
+ sg13_lv_nmos w=1u l=0.13u
xmirror x x VIN VIN sg13_hv_pmos w=1u l=1u ng=1
xout OUT x VIN VIN sg13_hv_pmos w=1u l=1u ng=1
xbias VIN VSS bias biasgen params: r=10u
.ends amp

.subckt biasgen VIN VSS BIAS r=5u
xr1 VIN mid VSS rppd w=0.5u l={r}
xr2 mid BIAS VSS rppd w=0.5u l={r}
xm1 BIAS BIAS VSS VSS sg13_lv_nmos w=1u l=1u
.ends biasgen

.subckt divider VOUT FB VSS
xr1 VOUT FB VSS rppd w=0.5u l=10u
xr2 FB VSS VSS rppd w=0.5u l=10u
.ends divider
