.subckt ldo VIN VSS EN VREF VOUT
xcore VIN VSS EN VREF VOUT VOUT FB FB ldo_core
.ends ldo

.subckt ldo_core VIN VSS EN VREF VOUT DRAIN TAP FB

* BLOCKS
xen VIN VSS EN ENI ENB enable
xbias VIN VSS ENI ENB IBAMP IBSS IBLIM IBUV IBFF bias
xss VIN VSS IBSS RUNB VREF RAMP soft_start
xamp VIN VSS VREF RAMP FB VOUT IBAMP ENI ENB GATE N1 RUN error_amp
xpass VIN GATE DRAIN RUN pass_device
xlim VIN VSS VREF GATE DRAIN IBLIM ENI ENB N1 current_limit
xdiv VOUT TAP VSS divider
xuv VIN VSS VREF IBUV ENI ENB RUN RUNB lockout
xff VIN VSS IBFF ENI ENB N1 supply_feedforward

* WIRE LOADS
cw_gate GATE VSS 50f
cw_fb FB VSS 10f
cw_ramp RAMP VSS 10f
cw_ibamp IBAMP VSS 10f
cw_ibss IBSS VSS 10f
cw_iblim IBLIM VSS 20f
cw_ibuv IBUV VSS 10f
cw_ibff IBFF VSS 10f
cw_n1 N1 VSS 10f
cw_eni ENI VSS 20f
cw_enb ENB VSS 20f
cw_run RUN VSS 20f
cw_runb RUNB VSS 10f

.ends ldo_core
