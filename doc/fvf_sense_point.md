# FVF buffer senses VOUT, not the divider tap

The plan had the FVF buffer sense FBC, the divider tap at 0.6 V. We connect the buffer input to VOUT instead. The error amplifier keeps its FBC port, and the top level ties it to VOUT.

## Why the tap does not work

An NMOS FVF only works while its input lies between one follower Vgs plus the shunt device's saturation voltage and the sum of both Vgs. With sg13_hv devices the lower edge is well above 0.6 V. We swept VREF in the closed loop of benches/blocks/error_amp.sp (pass device, divider and a 1 mA resistor load) and read the VOUT at which the buffer's small-signal gain dX/dVOUT reaches 0.5:

| Corner | Lower edge of the buffer range | Buffer gain at 1.2 V |
|---|---|---|
| tt | 0.65 V | 0.79 |
| ss_cold | 0.76 V | 0.79 |
| ff_hot | 0.53 V | 0.79 |

The tt row is the bench as committed. The other two were the same deck with the .lib corners, `vdd` and `.temp` changed, run outside CI. A tap at 0.6 V lies below the range at every corner. An sg13_lv follower would fit, but its drain node goes to VIN whenever the buffer leaves its range (early in every wake-up), which breaks the rule for lv devices.

Sensing the tap also halves the Miller feedback factor. The split output pole and the supply rejection set by Cc both scale with that factor, so the tap costs 6 dB of rejection at 10 kHz and half of the split pole at 50 uA.

## What changes

- FBC is tied to VOUT in `ldo_core`. The buffer input is a gate, so VOUT sees only its capacitance.
- The loop bench still breaks at the FB pin with FBC on VOUT, and at VOUT, as planned.
- The buffer is still out of range early in the wake ramp, below VOUT of about 0.65 V. Cc then sits between N1 and a grounded X. We hold X at VSS and N1 at VIN in shutdown, so that Cc starts charged and X can only rise at wake. The wake bench covers this at every corner.
