.subckt pass_device VIN GATE VOUT ENI
xmp VOUT GATE VIN VIN sg13_hv_pmos w=600u l=0.45u ng=60 as=117p ad=114p ps=643.4u pd=622.8u  ; 5 mA at ss, 85 C, 1.62 V in, 1.236 V out, with margin for gain
xmu GATE ENI VIN VIN sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; gate to VIN in shutdown
.ends pass_device
