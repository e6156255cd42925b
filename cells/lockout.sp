.subckt lockout VIN VSS VREF IBIAS ENI ENB RUN RUNB

* BIAS
xmb IBIAS IBIAS VIN VIN sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.25 uA reference from IBUV; small, because IBIAS carries the 10 fF wire as well
xmt TAIL IBIAS VIN VIN sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkb IBIAS ENB cap_cmim w=2.2u l=2.2u ; ENB falling pulls IBIAS part of the way down, short of conduction

* WAKE BOOST
* For about 0.5 us after EN the tail gets four more units, which charge TAIL and the load
* diodes while the bias settles. Timed from EN rather than from RUN, so that the tail
* current does not change at a decision on a slow ramp.
xmw WK IBIAS VIN VIN sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xws TAIL TMR WK VIN sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwc TMR IBIAS VIN VIN sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xct TMR VSS cap_cmim w=8u l=8u ; 0.1 pF
xwr TMR ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* DIVIDER
* The tap is 15.83/39.05 units of VIN while running and falls through VREF at 1.480 V. Locked,
* xhs shorts xrh, the tap is 15/38.21 of VIN and rises through VREF at 1.528 V. The comparator's
* offset lifts both by about 18 mV in the DC sweep of the testbench. Each unit is its own instance,
* because the kit gives every rppd instance its own mismatch, so fewer and longer units spread more.
xsw TOP ENB VIN VIN sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrt1 TOP RT1 VSS rppd w=0.5u l=75u b=0 ; about 39 kOhm unit
xrt2 RT1 RT2 VSS rppd w=0.5u l=75u b=0
xrt3 RT2 RT3 VSS rppd w=0.5u l=75u b=0
xrt4 RT3 RT4 VSS rppd w=0.5u l=75u b=0
xrt5 RT4 RT5 VSS rppd w=0.5u l=75u b=0
xrt6 RT5 RT6 VSS rppd w=0.5u l=75u b=0
xrt7 RT6 RT7 VSS rppd w=0.5u l=75u b=0
xrt8 RT7 RT8 VSS rppd w=0.5u l=75u b=0
xrt9 RT8 RT9 VSS rppd w=0.5u l=75u b=0
xrt10 RT9 RT10 VSS rppd w=0.5u l=75u b=0
xrt11 RT10 RT11 VSS rppd w=0.5u l=75u b=0
xrt12 RT11 RT12 VSS rppd w=0.5u l=75u b=0
xrt13 RT12 RT13 VSS rppd w=0.5u l=75u b=0
xrt14 RT13 RT14 VSS rppd w=0.5u l=75u b=0
xrt15 RT14 RT15 VSS rppd w=0.5u l=75u b=0
xrt16 RT15 RT16 VSS rppd w=0.5u l=75u b=0
xrt17 RT16 RT17 VSS rppd w=0.5u l=75u b=0
xrt18 RT17 RT18 VSS rppd w=0.5u l=75u b=0
xrt19 RT18 RT19 VSS rppd w=0.5u l=75u b=0
xrt20 RT19 RT20 VSS rppd w=0.5u l=75u b=0
xrt21 RT20 RT21 VSS rppd w=0.5u l=75u b=0
xrt22 RT21 RT22 VSS rppd w=0.5u l=75u b=0
xrt23 RT22 RT23 VSS rppd w=0.5u l=75u b=0
xrt24 RT23 TAP VSS rppd w=0.5u l=16u b=0 ; trims the falling threshold
xrb1 TAP RB1 VSS rppd w=0.5u l=75u b=0
xrb2 RB1 RB2 VSS rppd w=0.5u l=75u b=0
xrb3 RB2 RB3 VSS rppd w=0.5u l=75u b=0
xrb4 RB3 RB4 VSS rppd w=0.5u l=75u b=0
xrb5 RB4 RB5 VSS rppd w=0.5u l=75u b=0
xrb6 RB5 RB6 VSS rppd w=0.5u l=75u b=0
xrb7 RB6 RB7 VSS rppd w=0.5u l=75u b=0
xrb8 RB7 RB8 VSS rppd w=0.5u l=75u b=0
xrb9 RB8 RB9 VSS rppd w=0.5u l=75u b=0
xrb10 RB9 RB10 VSS rppd w=0.5u l=75u b=0
xrb11 RB10 RB11 VSS rppd w=0.5u l=75u b=0
xrb12 RB11 RB12 VSS rppd w=0.5u l=75u b=0
xrb13 RB12 RB13 VSS rppd w=0.5u l=75u b=0
xrb14 RB13 RB14 VSS rppd w=0.5u l=75u b=0
xrb15 RB14 HYS VSS rppd w=0.5u l=75u b=0
xrh HYS VSS VSS rppd w=0.5u l=62u b=0 ; sets the hysteresis
xhs HYS RUNB VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* REFERENCE REPLICA
* VREF reaches the comparator through a copy of the tap's surroundings, so the charge that
* TAIL couples into both gates at wake moves them together. It carries no current.
xqt1 VREF QT1 VSS rppd w=0.5u l=75u b=0
xqt2 QT1 QT2 VSS rppd w=0.5u l=75u b=0
xqt3 QT2 QT3 VSS rppd w=0.5u l=75u b=0
xqt4 QT3 QT4 VSS rppd w=0.5u l=75u b=0
xqt5 QT4 QT5 VSS rppd w=0.5u l=75u b=0
xqt6 QT5 QT6 VSS rppd w=0.5u l=75u b=0
xqt7 QT6 QT7 VSS rppd w=0.5u l=75u b=0
xqt8 QT7 QT8 VSS rppd w=0.5u l=75u b=0
xqt9 QT8 QT9 VSS rppd w=0.5u l=75u b=0
xqt10 QT9 QT10 VSS rppd w=0.5u l=75u b=0
xqt11 QT10 QT11 VSS rppd w=0.5u l=75u b=0
xqt12 QT11 QT12 VSS rppd w=0.5u l=75u b=0
xqt13 QT12 QT13 VSS rppd w=0.5u l=75u b=0
xqt14 QT13 QT14 VSS rppd w=0.5u l=75u b=0
xqt15 QT14 QT15 VSS rppd w=0.5u l=75u b=0
xqt16 QT15 QT16 VSS rppd w=0.5u l=75u b=0
xqt17 QT16 QT17 VSS rppd w=0.5u l=75u b=0
xqt18 QT17 QT18 VSS rppd w=0.5u l=75u b=0
xqt19 QT18 QT19 VSS rppd w=0.5u l=75u b=0
xqt20 QT19 QT20 VSS rppd w=0.5u l=75u b=0
xqt21 QT20 QT21 VSS rppd w=0.5u l=75u b=0
xqt22 QT21 QT22 VSS rppd w=0.5u l=75u b=0
xqt23 QT22 QT23 VSS rppd w=0.5u l=75u b=0
xqt24 QT23 VRI VSS rppd w=0.5u l=16u b=0
xqb1 VRI QB1 VSS rppd w=0.5u l=75u b=0
xqb2 QB1 QB2 VSS rppd w=0.5u l=75u b=0
xqb3 QB2 QB3 VSS rppd w=0.5u l=75u b=0
xqb4 QB3 QB4 VSS rppd w=0.5u l=75u b=0
xqb5 QB4 QB5 VSS rppd w=0.5u l=75u b=0
xqb6 QB5 QB6 VSS rppd w=0.5u l=75u b=0
xqb7 QB6 QB7 VSS rppd w=0.5u l=75u b=0
xqb8 QB7 QB8 VSS rppd w=0.5u l=75u b=0
xqb9 QB8 QB9 VSS rppd w=0.5u l=75u b=0
xqb10 QB9 QB10 VSS rppd w=0.5u l=75u b=0
xqb11 QB10 QB11 VSS rppd w=0.5u l=75u b=0
xqb12 QB11 QB12 VSS rppd w=0.5u l=75u b=0
xqb13 QB12 QB13 VSS rppd w=0.5u l=75u b=0
xqb14 QB13 QB14 VSS rppd w=0.5u l=75u b=0
xqb15 QB14 VREF VSS rppd w=0.5u l=75u b=0

* COMPARATOR
xma LEFT TAP TAIL TAIL sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; lv for headroom at 1.48 V and ss_cold; TAIL stays one Vsg above the lower gate
xmr RIGHT VRI TAIL TAIL sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; lv, matches xma; VRI is VREF or 0 in every mode and xst holds TAIL at VSS in shutdown
xdl LEFT LEFT VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdr RIGHT RIGHT VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcl LEFT RIGHT VSS VSS sg13_hv_nmos w=1.2u l=4u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; cross-coupled at 0.6 of the diodes, for gain without hysteresis
xcr RIGHT LEFT VSS VSS sg13_hv_nmos w=1.2u l=4u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* OUTPUT STAGE
* REL is pulled up by twice the RIGHT diode current and down by twice the LEFT one.
* Without tail current both are zero, and the hold below keeps REL low.
xnr PD RIGHT VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd PD PD VIN VIN sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpu REL PD VIN VIN sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xol REL LEFT VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* HOLD
* A bias-free sink on REL, from a long PMOS into a diode: about 25 nA at 1.62 V and 50 nA
* at 1.98 V, and still a few nA at 1.1 V, far above any leakage into REL.
xhw HS ENB VIN VIN sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xh1 H1 VSS HS VIN sg13_hv_pmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; four devices, since one 160 um gate stopped the transient at tt
xh2 H2 VSS H1 VIN sg13_hv_pmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xh3 H3 VSS H2 VIN sg13_hv_pmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xh4 HG VSS H3 VIN sg13_hv_pmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhd HG HG VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhn REL HG VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT
* xpv passes the RUN pull-up only once VIN is a PMOS threshold above VREF, below the falling
* threshold at every corner. Lower down no transistor conducts enough to hold a node on a
* supply ramp, and xcu keeps RUN at VSS.
xpa NX REL VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpe NX ENI VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xna NX REL NAND VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xne NAND ENI VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpv RG VREF VIN VIN sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpo RUN NX RG RG sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; bulk on RG, so RUN sees no well tied to VIN
xno RUN NX VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcu RUN VSS cap_cmim w=4u l=4u ; 24 fF
xpb RUNB RUN VIN VIN sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb RUNB RUN VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SHUTDOWN
xsb IBIAS ENI VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xst TAIL ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp PD ENI VIN VIN sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsr REL ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends lockout
