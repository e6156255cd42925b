# Blocks

Each leaf block is one hand-written subcircuit in `cells/`. The top level `ldo` only instantiates `ldo_core`, which wires the blocks and carries the estimated wire loads. `ldo_core` brings out the pass device drain (DRAIN), the divider tap (TAP) and the amplifier input (FB) as separate ports, so that the loop bench can break the loop at VOUT or at FB with every load in place. `ldo` ties DRAIN to VOUT and TAP to FB.

| Cell | Ports | Content |
|---|---|---|
| enable | VIN VSS EN ENI ENB | ratioed input inverter with hysteresis, three restoring stages and two drivers, sg13_hv |
| bias | VIN VSS ENI ENB IBAMP IBSS | K = 4 beta multiplier with five rppd units, precharged start-up, cascoded 1 uA outputs, sg13_hv |
| soft_start | VIN VSS IBIAS ENB VREF RAMP | 0.70 pF cap_cmim charged by a copy of IBIAS, clamped one lv Vsg above VREF, discharged in shutdown |
| error_amp | VIN VSS VREF RAMP FB FBC IBIAS ENI ENB GATE | lv PMOS-input folded cascode, PMOS common-source stage into an NMOS mirror (M = 4), gate diode mirrored by the pass device (N = 4), FVF buffer and 2.65 pF Cc into N1, wake boost, shutdown switches |
| pass_device | VIN GATE VOUT ENI | 600 um sg13_hv pass PMOS and the gate pull-up used in shutdown |
| divider | VOUT FB VSS | two strings of four equal 7.5 kOhm rppd units, 20 uA at 1.2 V |

Against the plan, error_amp has an ENI port, because N1, Y and the bias gates are pulled to VIN in shutdown, and soft_start has a VREF port for its clamp. FBC is tied to VOUT, as explained in fvf_sense_point.md.

## sg13_lv devices

| Device | Terminals | Bound |
|---|---|---|
| error_amp xmif, xmir, xmis | gates FB, VREF and RAMP, source and bulk TAIL, drains FF and FR | FB is VOUT/2, RAMP is clamped below about 1.1 V, TAIL is one lv Vsg above the lowest gate in operation and at VSS in shutdown |
| soft_start xm4 | gate VREF, source and bulk RAMP, drain VSS | RAMP is at most VREF plus one lv Vsg in operation and 0 V in shutdown |

The stress bench saves the nets of these devices, and `scripts/lv_stress.py` fails if an lv device appears whose nets are not saved. In the CI run the highest terminal-pair voltage was 1.092 V, at ss_cold with 1.98 V in.
