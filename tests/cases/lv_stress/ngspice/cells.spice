* Cells of the ngspice naming case
.subckt inner A VSS
r1 A n1 10k
r2 n1 n2 10k
r3 n2 VSS 20k
xm1 n1 VSS n2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 n2 A n1 A sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends inner

.subckt mid P VSS
xin P VSS inner
.ends mid
