.subckt current_limit VIN VSS VREF GATE VOUT IBIAS ENI ENB N1

* BIAS
xmb IBIAS IBIAS VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; 1 uA reference, as the other IBIAS diodes
xmt TAIL IBIAS VIN VIN sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; 0.25 uA tail, because the ground current at 50 uA has under 1 uA left

* REPLICA
* The short-circuit current is about K VREF / R, with K near 420 for a 2 um replica and R the
* two units below. Retune it by the unit count or by the replica width.
xmr RD GATE VIN VIN sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; a fifth of a pass finger, K 418 to 425 over corners; 1 um spread 7 % at the crossings

* DRAIN HOLD
* HG sits one Vsg below VOUT and RD one Vsg above HG, so the replica sees the pass device's
* drain voltage. In a short HG reaches VSS and RD stops at 0.76 to 0.92 V, which costs 2 to 3 %.
xmv HG HG VOUT VOUT sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; about 0.06 uA at 0.5 uA a square, the density of xmc at the limit; 1 um left RD 150 mV high
xns HG NH VSS VSS sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; a quarter of the SENSE-side pair current, so the hold has no branch of its own
xmc SENSE HG RD RD sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u         ; wide, and bulk on source as xmv; 8 um with bulk on VIN left the replica in triode in the short

* SENSE RESISTOR
xr1 SENSE R1 VSS rppd w=0.5u l=21.5u b=0   ; 11.2 kOhm unit, the threshold scales with the count
xr2 R1 VSS VSS rppd w=0.5u l=21.5u b=0     ; 11.2 kOhm unit

* COMPARATOR
* Only the VREF side feeds the output, so nothing reaches N1 until SENSE nears VREF.
xms NH SENSE TAIL VIN sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u       ; weak inversion, so TAIL stays near 1.3 V and xmt keeps its headroom at 1.62 V
xnh NH NH VSS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; SENSE-side load, also the hold's reference
xmf LD VREF TAIL VIN sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u        ; matches xms
xnd LD LD VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; small, so the LD pole stays far above the limit loop's crossover
xno LP LD VSS VSS sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u          ; gain 8
xmd LP LP VIN VIN sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; output mirror input
xlk LP VSS VIN VIN sg13_hv_pmos w=0.3u l=80u as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; 0.05 to 0.2 uA, so LP sits at VIN, not at leakage, while the limit and the clamp are idle; gated from IBIAS it stalled the wake at ff and -40 C
xmo N1 LP VIN VIN sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u            ; gain 5, 10 uA into N1 at full tail against the 4 uA first-stage tail

* SATURATION CLAMP
* xrc and xrd rebuild N2 at a twentieth of the second stage's current. Once GATE is a threshold below
* it, xmno has left saturation and a lower N1 gives no more drive, so xsat feeds the output mirror and
* N1 winds no further in a short or in dropout.
xrc N2R N1 VIN VIN sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; a twentieth of xmcs
xrd N2R N2R VSS VSS sg13_hv_nmos w=0.4u l=0.5u as=0.136p ad=0.136p ps=1.48u pd=1.48u      ; a fifteenth of xmnd, so N2R sits below N2 and the limit acts first at ss, -40 C
xsat LP N2R GATE VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; same threshold as xmno, whose triode edge it marks

* SHUTDOWN
xsb IBIAS ENI VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; tail off
xsp LP ENI VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; output off at wake
xsd LD ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; mirror off
xsh NH ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; hold off

.ends current_limit
