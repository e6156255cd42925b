# Blocks

Each leaf block is one hand-written subcircuit in `cells/`. The top level `ldo` only instantiates `ldo_core`, which wires the blocks and carries the estimated wire loads. `ldo_core` brings out the pass device drain (DRAIN), the divider tap (TAP) and the amplifier input (FB) as separate ports, so that the loop bench can break the loop at VOUT or at FB with every load in place. `ldo` ties DRAIN to VOUT and TAP to FB.

| Cell | Ports | Content |
|---|---|---|
| enable | VIN VSS EN ENI ENB | ratioed input inverter with hysteresis, three restoring stages and two drivers, sg13_hv |
| bias | VIN VSS ENI ENB IBAMP IBSS IBLIM | K = 4 beta multiplier with five rppd units, precharged start-up, cascoded 1 uA outputs, sg13_hv |
| soft_start | VIN VSS IBIAS ENB VREF RAMP | 0.70 pF cap_cmim charged by a copy of IBIAS, clamped one lv Vsg above VREF, discharged in shutdown |
| error_amp | VIN VSS VREF RAMP FB FBC IBIAS ENI ENB GATE N1 | lv PMOS-input folded cascode, PMOS common-source stage into an NMOS mirror (M = 4), two gate diodes mirrored by the pass device, the second capped (N = 3.2 at light load, near 14 at full load), standing currents into GATE and out of N2, FVF buffer and 2.2 pF Cc (four units) into N1, wake boost, overshoot boost, bias-good hold, shutdown switches |
| pass_device | VIN GATE VOUT ENI | 900 um sg13_hv pass PMOS and the gate pull-up used in shutdown |
| current_limit | VIN VSS VREF GATE VOUT IBIAS ENI ENB N1 | 2 um replica of the pass device with its drain held at VOUT, 22 kOhm rppd against VREF in an hv PMOS pair, 10 uA into N1, sg13_hv (see current_limit.md) |
| divider | VOUT FB VSS | two strings of four equal 15 kOhm rppd units, 10 uA at 1.2 V, and a 0.3 pF feed-forward cap_cmim from VOUT to FB |

Against the plan, error_amp has an ENI port, because N1, Y and the bias gates are pulled to VIN in shutdown, and soft_start has a VREF port for its clamp. FBC is tied to VOUT, as explained in fvf_sense_point.md. N1 is a port of error_amp, so that the current limit can pull it towards VIN, and `ldo_core` connects the limit's VOUT to DRAIN, the pass device's drain.

## sg13_lv devices

| Device | Terminals | Bound |
|---|---|---|
| error_amp xmif, xmir, xmis | gates FB, VREF and RAMP, source and bulk TAIL, drains FF and FR | FB is VOUT/2, RAMP is clamped below about 1.1 V, TAIL is one lv Vsg above the lowest gate in operation and at VSS in shutdown |
| error_amp xoa, xob | gates FB and VREF, source and bulk OT, drains VSS and OZ | as the input pair, and OZ is at most one NMOS Vgs |
| soft_start xm4 | gate VREF, source and bulk RAMP, drain VSS | RAMP is at most VREF plus one lv Vsg in operation and 0 V in shutdown |

The stress bench saves the nets of these devices, and `scripts/lv_stress.py` fails if an lv device appears whose nets are not saved. 

## Drive chain and overshoot boost

The pass device mirrors the gate diode xmdl, and xmdb beside it up to the cap set by xmcap, so the ratio rises with the load and the ground current at 5 mA stays near 0.65 mA (the note Drive chain, second version). The standing current of xmpu flows into GATE and must be sunk by xmno, and xmns sinks 2 uA from N2 that xmcs must supply, so at light load the transconductance from N1 to the pass current stays well above I_pass/(n UT). xmpu is a short 5.5 um device rather than a stack of IBIAS units, because every um2 of gate on IBIAS must be discharged by the 1 uA bias at wake, and an 80 um by 2 um copy slowed the wake at ss_cold from 1.49 to 1.82 us (the note Standing current slowed the wake).

The overshoot boost is a second lv pair on FB and VREF with its own 5 uA tail. Its VREF side feeds a 3 uA sink (xoth, mirrored from its own 1 uA reference xotr and xotd), and only the current above that reaches the diode xod, so the path is off in regulation, dropout and undershoot. Once FB is about 21 mV above VREF at tt (17 mV at -40 C, 24 mV at 85 C) the excess is mirrored five times into OP and four times into N1. It pulls N1 towards VIN after dropout and on a load release.

## Drawn error amplifier

The cell is drawn by layout/error_amp.tcl (see the README for its area). The load-tracking copy xmty is half of xmcs in two 10 um fingers against xmcs's four, so it is a copy of equal fingers. Its ratio only sets the buffer's extra current at heavy load, and no row depends on it closely. The gate diodes xmdl and xmdb use fingers of 16 and 15.5 um against the pass device's 10 um, which moves the ratio by the narrow-width effect only.

The buffer's PMOS sources xmfy and xmfx sit at the right end of the P row beside the other buffer devices, about 100 um from xmpb, so that X and Y stay short and apart (see failure_layout_x_y_coupling.md). Their mismatch against xmpb only moves the buffer current, which no row holds closely.
