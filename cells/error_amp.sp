.subckt error_amp VIN VSS VREF RAMP FB FBC IBIAS ENI ENB GATE N1 RUN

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
xmcs N2 N1 VIN VIN sg13_hv_pmos w=40u l=1u ng=4 as=9.12p ad=7.6p ps=48.68u pd=40.76u         ; about 7 uA at 50 uA load, 100 uA at 5 mA; narrow, so its gm does not push the heavy-load crossover into the gate pole
xmnd N2 N2 VSS VSS sg13_hv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u             ; mirror input, small, so the N2 pole stays high at 2 uA
xmno GATE N2 VSS VSS sg13_hv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=37.4u pd=24.76u      ; M = 4 from four xmnd units
xmns N2 BN VSS VSS sg13_hv_nmos w=8u l=2u ng=2 as=2.04p ad=1.52p ps=13.4u pd=8.76u            ; 2 uA standing sink, which xmcs supplies on top of its mirror share, for chain gm at light load

* GATE DIODE
* The pass device mirrors xmdl (N = 14) and, up to the current that xmcap allows, xmdb as well.
* At light load both conduct and N is 3.2, which keeps the gate pole high. Once xmdb reaches
* about 90 uA it adds little more, so the ground current at 5 mA is set mostly by xmdl.
xmdl GATE GATE VIN VIN sg13_hv_pmos w=64u l=0.45u ng=4 as=15.04p ad=12.16p ps=81.36u pd=64.76u  ; N = 14, sets the ground current at full load
xmdb GATE GATE NB VIN sg13_hv_pmos w=217u l=0.45u ng=14 as=38.75p ad=42.8p ps=254.3u pd=260.3u  ; with xmdl, N = 3.2 at light load
xmcap NB IBIAS VIN VIN sg13_hv_pmos w=65u l=0.5u ng=5 as=13.78p ad=14.82p ps=74.04u pd=80.06u    ; holds xmdb to about 90 uA at 5 mA and tt (66 to 121 uA over corners); wide, so it adds little resistance below that
xmpu GATE IBIAS VIN VIN sg13_hv_pmos w=5.5u l=0.5u as=1.87p ad=1.87p ps=12.0u pd=12.0u          ; about 8 uA that xmno must sink, for drive-chain gm at light load; short, because gate area on IBIAS slows the wake

* FVF BUFFER
* The follower carries more current than the shunt device, so the buffer's own loop is damped
* (follower pole gm of xmf1 over X well above gm of xmf2 over Y). xmty adds half of the
* second-stage current to the follower, so the buffer stays ahead of the inner crossover at heavy load.
xmfy Y IBIAS VIN VIN sg13_hv_pmos w=8u l=2u ng=2 as=1.76p ad=1.52p ps=10.76u pd=8.76u     ; 2 uA follower current
xmfx X IBIAS VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u            ; 1 uA more for the shunt device
xmty Y N1 VIN VIN sg13_hv_pmos w=20u l=1u ng=2 as=4.2p ad=3.8p ps=20.68u pd=20.76u          ; load-tracking part, half of xmcs
xmf1 Y FBC X VSS sg13_hv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u             ; deep weak inversion keeps X high
xmf2 X Y VSS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; strong inversion lifts Y above X, and its low gm damps the buffer loop
xcc1 N1 X cap_cmim w=19.1u l=19.1u                                                          ; 2.2 pF in four units, sets the crossover with gm of xmif
xcc2 N1 X cap_cmim w=19.1u l=19.1u                                                          ; the generator draws at most 30 um a side
xcc3 N1 X cap_cmim w=19.1u l=19.1u
xcc4 N1 X cap_cmim w=19.1u l=19.1u

* WAKE BOOST
* N1 starts at VIN after shutdown and must fall by one PMOS threshold before the second stage conducts.
* While N2 is still near VSS and VOUT is still low, this path helps pull N1 down. N2 rising turns it off,
* and VOUT near 1.2 V keeps it off in regulation, where a leak at ff_hot would otherwise cost loop gain.
xmk1 N1 N2 BK VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u              ; sized for wake-time margin at ss_cold
xmk3 BK FBC BK2 VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; wake window, off once VOUT is within a threshold of N1
xmk2 BK2 RUN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; off in shutdown and while the lockout holds

* OVERSHOOT BOOST
* A second lv pair compares FB with VREF. Its VREF side must carry more than the 3 uA sink of xoth,
* about 21 mV of FB above VREF at tt and 17 mV at -40 C, before xod conducts, so the path is off in regulation, dropout
* and undershoot. Above that the excess, less the 0.25 uA of xokeep, is mirrored at half into N1, at most about 0.9 uA.
* Keep the output gain near this value. A 20:1 mirror added twelve times gm1 of loop gain and rang at about 5 MHz after
* a 1 us release, and even 1:1 left only 10.4 dB of gain margin at ff_hot while the path conducts.
xot OT IBIAS VIN VIN sg13_hv_pmos w=20u l=2u ng=5 as=4.76p ad=4.08p ps=29.52u pd=24.08u          ; 5 uA, five IBIAS units
xoa VSS FB OT OT sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u                     ; lv as xmif, weak inversion for a sharp trip; FB at most VOUT/2, OT one Vsg above the lower gate
xob OZ VREF OT OT sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u                    ; lv, matches xoa; VREF is 0.6 V or 0 in every mode, OZ at most one NMOS Vgs
xotr OD IBIAS VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; own 1 uA for the threshold, apart from BN
xotd OD OD VSS VSS sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u                 ; large, because the threshold ratio sets the trip point
xoth OZ OD VSS VSS sg13_hv_nmos w=24u l=4u ng=3 as=5.44p ad=4.08p ps=33.36u pd=24.72u            ; 3 uA threshold, three xotd units, 0.6 of the tail
xod OZ OZ VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u                    ; takes only the excess above the threshold
xom OP OZ VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u                     ; one xod unit
xokeep OP IBIAS VIN VIN sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u               ; 0.25 uA holds OP at VIN, because the diode alone settles too slowly after a VIN ramp
xopd OP OP VIN VIN sg13_hv_pmos w=4u l=0.5u ng=2 as=0.88p ad=0.76p ps=6.76u pd=4.76u           ; output mirror input, two xopm units
xopm N1 OP VIN VIN sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 ; half of xopd

* BIAS GOOD
* With EN high while VIN ramps, the buffer and the first stage have no bias until about 1.45 V,
* so X floats up with N1. When the bias starts, X falls by about 1 V and drags N1 down through Cc,
* which turns the drive chain fully on. BGB holds N1 and Y at VIN until BN shows the bias running,
* as in shutdown. The N1 hold is weak, so the wake boost still pulls N1 down early after EN.
xbgu BG ENB VIN VIN sg13_hv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u            ; about 0.5 uA pull-up while enabled
xbgd BG BN VSS VSS sg13_hv_nmos w=16u l=0.5u ng=2 as=3.52p ad=3.04p ps=20.76u pd=17.52u    ; strong, so BG falls early in the rise of BN
xbgs BG ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u            ; BG low in shutdown, where the shutdown switches hold N1 and Y
xbip BGB BG VIN VIN sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbin BGB BG VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhn1 N1 BGB VIN VIN sg13_hv_pmos w=0.5u l=16u as=0.17p ad=0.17p ps=1.68u pd=1.68u            ; weak, the wake boost overrides it after EN
xhy Y BGB VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; xmf2 then holds X at VSS

* SHUTDOWN
xsn1 N1 RUN VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; second stage off, also while the lockout holds
xsn2 N2 ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; mirror off
xst TAIL ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; input pair and folding nodes defined, lv pairs at most VREF
xsb IBIAS ENI VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; current sources hard off
xsy Y ENI VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; xmf2 holds X at VSS, so Cc starts charged to VIN and X cannot kick N1 down at wake
xso OZ ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; boost off, because OZ floats with the bias off
xsp OP ENI VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; boost output off at wake

.ends error_amp
