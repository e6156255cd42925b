.subckt enable VIN VSS EN ENI ENB

* INPUT STAGE
* A weak long PMOS against a stronger NMOS puts the trip point near the NMOS threshold,
* 0.56 to 0.81 V over corners and supply, so that 1.2 V logic can drive EN.
xp1 sense_n EN VIN VIN sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, sets a low trip and draws 60 nA at EN = 1.0 V, tt
xn1 sense_n EN VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, leaks 2 nA at EN = 0.3 V and ff, 85 C
xpf sense_n sense VIN VIN sg13_hv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; a third of xp1, 60 to 90 mV of hysteresis

* RESTORING STAGES
xp2 sense sense_n VIN VIN sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small load on the slow sense_n node
xn2 sense sense_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; low trip, so a rising sense_n is seen early
xp3 drive_n sense VIN VIN sg13_hv_pmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; taper of about 3 toward the drivers
xn3 drive_n sense VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; taper of about 3 toward the drivers
xp4 drive drive_n VIN VIN sg13_hv_pmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; same as stage 3
xn4 drive drive_n VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as stage 3

* OUTPUT DRIVERS
xpi ENI drive_n VIN VIN sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 0.3 pF in about 2 ns at ss, -40 C
xni ENI drive_n VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 0.3 pF in about 2 ns at ss, -40 C
xpb ENB drive VIN VIN sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as the ENI driver
xnb ENB drive VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; as the ENI driver

.ends
