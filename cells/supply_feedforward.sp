.subckt supply_feedforward VIN VSS IBIAS ENI ENB N1

* Cc holds N1 against X, which does not move with VIN, so a supply edge makes the first stage charge
* Cc through an input error. xcf1 to xcf4 copy Cc from VIN, and xcg passes their current out of N1,
* so the charge comes from the supply edge itself. Only the common-gate source sees the capacitor,
* and its pole stays out of the loop.

* BIAS
xmb IBIAS IBIAS VIN VIN sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; 0.5 uA reference
xps N1 IBIAS VIN VIN sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; 0.5 uA into N1, which xns takes back through xcg
xpm BM IBIAS VIN VIN sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; same Vsd as xps within 0.2 V, so the two currents cancel at N1
xnm BM BM VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u            ; sink reference, long because FS sits 0.4 V below BM
xpg BF IBIAS VIN VIN sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; 0.25 uA
xng BF BF VSS VSS sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; strong inversion, so FS sits one Vdsat and more above VSS

* FEEDFORWARD
xcg N1 BF FS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u             ; common gate, weak inversion
xns FS BM VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u            ; 0.5 uA, the most a rising VIN can push into N1
xfc FS FS VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; stops FS one threshold up, so after a rising VIN it returns within a few us
xcf1 VIN FS cap_cmim w=19.1u l=19.1u                                                      ; four units as Cc
xcf2 VIN FS cap_cmim w=19.1u l=19.1u
xcf3 VIN FS cap_cmim w=19.1u l=19.1u
xcf4 VIN FS cap_cmim w=19.1u l=19.1u

* SHUTDOWN
xsb IBIAS ENI VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsf BF ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsm BM ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends supply_feedforward
