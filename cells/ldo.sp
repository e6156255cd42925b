.subckt ldo VIN VSS EN VREF VOUT
xcore VIN VSS EN VREF VOUT VOUT FB FB ldo_core
.ends ldo

.subckt ldo_core VIN VSS EN VREF VOUT DRAIN TAP FB

* BLOCKS
xen VIN VSS EN ENI ENB enable
xbias VIN VSS ENI ENB IBAMP IBSS IBLIM bias
xss VIN VSS IBSS ENB VREF RAMP soft_start
xamp VIN VSS VREF RAMP FB VOUT IBAMP ENI ENB GATE N1 error_amp
xpass VIN GATE DRAIN ENI pass_device
xlim VIN VSS VREF GATE DRAIN IBLIM ENI ENB N1 current_limit
xdiv VOUT TAP VSS divider

* WIRE LOADS
cw_gate GATE VSS 50f
cw_fb FB VSS 10f
cw_ramp RAMP VSS 10f
cw_ibamp IBAMP VSS 10f
cw_ibss IBSS VSS 10f
cw_iblim IBLIM VSS 20f
cw_n1 N1 VSS 10f
cw_eni ENI VSS 20f
cw_enb ENB VSS 20f

.ends ldo_core
