.subckt error_amp VIN VSS VREF RAMP FB FBC IBIAS ENI ENB GATE

* BIAS DISTRIBUTION
xmpb IBIAS IBIAS VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; 1 uA reference, 0.5 uA/sq
xmpn BN IBIAS VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; 1 uA into the sink diode
xmnb BN BN VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u              ; sink reference, same density as the sinks
xmpc BNC IBIAS VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; 1 uA into the cascode diode
xmnc BNC BNC VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; 4 uA/sq, one Vdsat above a cascode Vgs

* INPUT PAIR AND FOLDING
xmpt TAIL IBIAS VIN VIN sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u      ; 4 uA tail, low Vdsat for 1.62 V
xmif FF FB TAIL TAIL sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u           ; lv for tail headroom at 1.62 V; FB at most VOUT/2, TAIL at most one Vsg above the lowest gate, in every mode
xmir FR VREF TAIL TAIL sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u         ; lv, matches xmif; VREF is 0.6 V or 0 in every mode
xmis FR RAMP TAIL TAIL sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u         ; lv, soft-start input; RAMP is clamped near VREF + 0.45 V in operation and 0 in shutdown
xmnf FF BN VSS VSS sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u           ; 4 uA, twice the half tail
xmnr FR BN VSS VSS sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u           ; matches xmnf
xmcf D1 BNC FF VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u             ; cascode, 0.2 uA/sq
xmcr N1 BNC FR VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u             ; matches xmcf
xmld D1 D1 VIN VIN sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u            ; FB side is the mirror input, so N1 rises with VOUT
xmlr N1 D1 VIN VIN sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u            ; matches xmld, long for gain

* SECOND STAGE
xmcs N2 N1 VIN VIN sg13_hv_pmos w=60u l=1u as=20.4p ad=20.4p ps=120.7u pd=120.7u           ; 5 uA at 50 uA load, 310 uA at 5 mA
xmnd N2 N2 VSS VSS sg13_hv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u           ; mirror input
xmno GATE N2 VSS VSS sg13_hv_nmos w=80u l=0.5u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u   ; M = 4, so little gate load on N2 at light load
xmdl GATE GATE VIN VIN sg13_hv_pmos w=150u l=0.45u ng=15 as=30p ad=30p ps=166u pd=166u      ; pass device mirrors it, N = 4

* FVF BUFFER
xmfy Y IBIAS VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u            ; 1 uA follower current
xmfx X IBIAS VIN VIN sg13_hv_pmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u         ; 3 uA more for the shunt device
xmty Y N1 VIN VIN sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u             ; load-tracking part, 1/120 of xmcs
xmtx X N1 VIN VIN sg13_hv_pmos w=1.9u l=1u as=0.646p ad=0.646p ps=4.48u pd=4.48u           ; load-tracking part, 1/32 of xmcs
xmf1 Y FBC X VSS sg13_hv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u             ; deep weak inversion keeps X high
xmf2 X Y VSS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; strong inversion lifts Y above X
xcc N1 X cap_cmim w=42u l=42u                                                               ; 2.65 pF, sets the crossover with gm of xmif

* WAKE BOOST
* N1 starts at VIN after shutdown and must fall by one PMOS threshold before the second stage conducts.
* While N2 is still near VSS and VOUT is still low, this path helps pull N1 down. N2 rising turns it off,
* and VOUT near 1.2 V keeps it off in regulation, where a leak at ff_hot would otherwise cost loop gain.
xmk1 N1 N2 BK VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u              ; sized for wake-time margin at ss_cold
xmk3 BK FBC BK2 VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; wake window, off once VOUT is within a threshold of N1
xmk2 BK2 ENI VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; no path from VIN in shutdown

* SHUTDOWN
xsn1 N1 ENI VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; second stage off
xsn2 N2 ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; mirror off
xst TAIL ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; input pair and folding nodes defined, lv pairs at most VREF
xsb IBIAS ENI VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; current sources hard off
xsy Y ENI VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; xmf2 holds X at VSS, so Cc starts charged to VIN and X cannot kick N1 down at wake

.ends error_amp
