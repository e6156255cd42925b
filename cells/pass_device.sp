.subckt pass_device VIN GATE VOUT ENI
xmp VOUT GATE VIN VIN sg13_hv_pmos w=900u l=0.45u ng=90 as=175.5p ad=171p ps=965u pd=934u  ; saturated at 5 mA at ss_cold; 600 um left GATE at 0.42 V in triode there
xmu GATE ENI VIN VIN sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; gate to VIN in shutdown
.ends pass_device
