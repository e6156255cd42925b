.subckt bias VIN VSS ENI ENB IBAMP IBSS IBLIM IBUV IBFF

* CORE
* The unit NMOS runs near 0.25 uA per square, at the edge of weak inversion,
* where the current is close to n UT ln(4) / R.
xm1 nbias nbias VSS VSS sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; unit, L = 2u for line and output matching
xm2a pbias nbias degen VSS sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; K = 4 from four units
xm2b pbias nbias degen VSS sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; K = 4 from four units
xm2c pbias nbias degen VSS sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; K = 4 from four units
xm2d pbias nbias degen VSS sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; K = 4 from four units
xm3 nbias pbias VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1:1 mirror, 0.8 V of gate drive at tt
xm4 pbias pbias VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1:1 mirror, 0.8 V of gate drive at tt

* CORE RESISTOR
xr1 degen tap1 VSS rppd w=0.5u l=19.75u b=0 ; five units of about 10 kOhm set 1.00 uA at tt
xr2 tap1 tap2 VSS rppd w=0.5u l=19.75u b=0 ; five units of about 10 kOhm set 1.00 uA at tt
xr3 tap2 tap3 VSS rppd w=0.5u l=19.75u b=0 ; five units of about 10 kOhm set 1.00 uA at tt
xr4 tap3 tap4 VSS rppd w=0.5u l=19.75u b=0 ; five units of about 10 kOhm set 1.00 uA at tt
xr5 tap4 VSS VSS rppd w=0.5u l=19.75u b=0 ; five units of about 10 kOhm set 1.00 uA at tt

* CASCODE BIAS
* The strong-inversion diode holds each output foot 0.26 to 0.41 V above VSS over corners,
* which keeps the output units saturated and still lets every output fall to 0.5 V.
xm5 casc pbias VIN VIN sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half the core current
xmcd casc casc VSS VSS sg13_hv_nmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; narrow and long for about 0.4 V above nbias

* OUTPUTS
xo1 amp_foot nbias VSS VSS sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; copy of xm1
xc1 IBAMP casc amp_foot VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small gate keeps casc fast
xo2 ss_foot nbias VSS VSS sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; copy of xm1
xc2 IBSS casc ss_foot VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small gate keeps casc fast
xo3 lim_foot nbias VSS VSS sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; copy of xm1
xc3 IBLIM casc lim_foot VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small gate keeps casc fast
xo4 uv_foot nbias VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; a quarter of xm1, 0.25 uA for the lockout's 3 uA budget
xc4 IBUV casc uv_foot VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a quarter of xc1
xo5 ff_foot nbias VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half of xm1, 0.5 uA
xc5 IBFF casc ff_foot VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small gate keeps casc fast

* START-UP
* In shutdown kick is precharged to VIN, so the core starts as soon as ENI opens xse.
* Once the core runs xsn holds kick near VSS against the weak pull-up and xst is off.
xpus start_supply ENB VIN VIN sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; switch
xpu kick nbias start_supply VIN sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 0.14 uA at tt, charges kick on a supply ramp
xpx kick ENI VIN VIN sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; precharge switch
xsn kick nbias VSS VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sinks 1.4 uA at tt, ten times the pull-up
xst pbias kick inject VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, limits the overshoot to 4 uA at ff, 85 C
xse inject ENI nbias VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch

* SHUTDOWN
xpp pbias ENI VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch
xpn nbias ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch

.ends
