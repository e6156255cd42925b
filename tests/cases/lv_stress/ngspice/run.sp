* nested node names as ngspice writes them
.lib cornerMOSlv.lib mos_tt
.include cells.spice
.subckt ldo VIN VSS EN
XA VIN VSS mid
xb half GND mid ; a second copy at half the input
rh1 VIN half 10k
rh2 half VSS 10k
.ends
vin vin 0 pwl(0 0 10n 1.8 20n 1.8 30n 0.9)
xdut vin 0 vin ldo
.control
set num_threads=1
set filetype=ascii
set appendwrite
op
write stress.raw
tran 2n 40n
linearize
write stress.raw
.endc
.end
