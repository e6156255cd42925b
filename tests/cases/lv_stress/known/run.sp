* known answer at 1.98 V
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 85
.param vdd=1.98
.include cells.spice

.subckt ldo VIN VSS EN VREF VOUT
xamp VIN VSS VREF FB GATE amp
xpass VOUT GATE VIN VIN sg13_hv_pmos w=100u l=0.45u ng=1
+ as=34p ad=34p ps=200.68u pd=200.68u
XSENSE sense GATE src VIN sg13_lv_pmos w=1u l=0.13u ; worst device
xsource VIN src VSS rppd w=0.5u l=10u
xload sense VSS VSS rppd w=0.5u l=10u
xdiv VOUT FB VSS divider
cwire GATE VSS 20f
.ends

vin vin 0 pwl(0 0 0.5u {vdd})
vref vref 0 0.6
xdut vin 0 vin vref vout ldo
.control
set filetype=ascii
tran 0.5u 2u
write stress.raw
.endc
.end
