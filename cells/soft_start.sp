.subckt soft_start VIN VSS IBIAS ENB VREF RAMP

* BIAS MIRROR
* IBIAS is the only current that can charge the ramp, so the ramp cannot start before the bias does.
xm1 IBIAS IBIAS VIN VIN sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; diode, 8 um2 for matching, VIN - 0.9 V at ss_cold leaves the bias sink its headroom
xm2 RAMP IBIAS VIN VIN sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1:1 copy into the ramp

* RAMP CAPACITOR
xc1 RAMP VSS cap_cmim w=21.5u l=21.5u ; 0.70 pF, with the 50 fF amplifier gate 0.6 V takes 0.72 us at ss_cold on 0.75 uA

* CLAMP
* RAMP stops one lv Vsg above VREF, about 1.05 V, and never reaches VIN, so the lv soft-start input of the
* error amplifier stays below 1.32 V across every pair. The clamp takes the ramp current once the ramp is over.
xm4 VSS VREF RAMP RAMP sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; lv; RAMP at most 1.15 V and VREF 0.6 V or 0 in every mode

* SHUTDOWN DISCHARGE
xm3 RAMP ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum hv length, empties the ramp in about 30 ns

.ends soft_start
