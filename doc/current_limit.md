# Current limit

The current limit senses the pass current in a small copy of the pass device and, above a threshold set by VREF across rppd, pulls N1 towards VIN. A higher N1 turns the common-source stage down, GATE rises and the pass current falls. The block is `current_limit` in `cells/current_limit.sp`, placed in `ldo_core` beside the error amplifier.

| Port | Direction | Description |
|---|---|---|
| VIN | supply | input supply, source of the replica |
| VSS | ground | |
| VREF | input | 0.6 V reference, seen only by a gate |
| GATE | input | pass device gate, seen only by the replica gate |
| VOUT | input | pass device drain (DRAIN in `ldo_core`), the voltage the replica drain follows |
| IBIAS | input | 1 uA bias sink, IBLIM of the bias block |
| ENI, ENB | input | enables |
| N1 | output | first-stage output of the error amplifier, pulled towards VIN |

## How it works

The replica xmr is a 2 um by 0.45 um sg13_hv PMOS with its gate on GATE and its source on VIN, a fifth of one 10 um pass finger. With both drains at the same voltage the pass device carries 418 to 425 times its current over the corners and at slow and hot (DC runs of the pass device and replica, outside the project's benches). A 1 um replica spread 7 % at the crossings, so 2 um was kept. At 5 mA it carries 12 uA.

The drain hold keeps the replica in step with the pass device. xmv is diode-connected from VOUT and sinks a small current, so HG sits one Vsg below VOUT. xmc has its gate on HG and its source on the replica drain RD, so RD sits one Vsg above HG and hence near VOUT. Both have their bulk on their own source, so the body effect does not separate them, and xmv runs at about the current density that xmc has at the limit. At the knee RD is within 30 mV of VOUT. In a short HG cannot go below VSS, and RD stops at 0.76 to 0.92 V. The pass device then sees that much more drain voltage than the replica, which adds 2 to 3 % to the short-circuit current.

The replica current flows through two 11.2 kOhm rppd units to VSS, and a PMOS pair compares SENSE with VREF. Only the VREF side feeds the output. Its current is mirrored eight times in NMOS and five times in PMOS into N1, so the full tail of 0.25 uA gives 10 uA, more than the 4 uA that the first stage can pull N1 down with. The SENSE side feeds an NMOS diode, and a quarter of its current biases xmv, so the drain hold needs no branch of its own.

The limit settles where its output matches the first stage's pull-down, with SENSE within 10 mV of VREF in a short. With K the replica ratio and R the sense resistor, the current into a short is about K VREF / R, a little more for the drain voltage the replica lacks. It can be retuned by the number of rppd units or the width of xmr, and neither depends on the drive chain's sizes. Because the threshold is VREF over rppd, it spreads mainly with the sheet resistance (plus or minus 10 % between wcs and bcs) and the pair's weak-inversion slope.

## Sizing

- Light load. The ground current row at 50 uA had 2.1 uA to spare, so the block takes 1 uA for the IBIAS diode, 0.25 uA of tail, 0.06 uA for the hold and 0.17 uA in the replica at 50 uA load. With the first drive chain the ground current at 50 uA rose from 77.9 to 79.5 uA at tt. The drive chain's second version brought it to 70.6 uA with the limit in place.
- Loop. The limit loop runs from the replica through SENSE, the pair and the two mirrors into N1, then through the second stage and the gate mirror back to GATE. N1 is its dominant pole. The mirrors are small, so their poles stay far above the crossover.
- Off below 5 mA. At 5 mA SENSE is 0.25 to 0.29 V, more than 0.3 V below VREF, and the output is a few nA. During the wake into 5 mA at ss_cold at most 2 nA reach N1.
- N1 wire. The limit sits beside the amplifier, so N1 carries a 10 fF wire load. An estimate of 50 fF, for a limit placed at the pass device, added 3 mV of load-step undershoot at tt.

## Results

The error amplifier is the extracted layout, the other blocks are on the schematic, with no mismatch. The figures are from `signoff run signoff/ldo.toml`, whose rows current_limit and short_current hold the knee to at least 7.5 mA and the current in the short to at most 15 mA at every corner.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| knee_ma, load at which VOUT has fallen 5 % on a slow ramp | 10.35 | 10.41 | 10.65 | mA |
| limited_ma, load held with VOUT low at the end of the ramp | 11.81 | 11.38 | 12.59 | mA |
| short_ma, current in a 1 Ohm short | 11.87 | 11.46 | 12.67 | mA |
| ishort_ma, input current with the output shorted | 13.12 | 12.66 | 14.02 | mA |

Both benches fail a run whose current still swings by more than 5 % at the end, and none did. With the first drive chain (N = 4) the chain ran out before the limit acted at ss_cold, and the knee there was the chain's own, 8.39 mA. The second version reaches further at full load, so the limit sets the knee at every corner.

The block testbench (`benches/blocks/current_limit.sp`, the amplifier on its schematic, bias replaced by ideal 1 uA sinks) breaks the limit loop at the replica gate in the short. It runs at tt in `make blocks`, and at the crossings of `make crossings` (the note Crossings). With the second drive chain it reads at tt:

| Figure | tt |
|---|---|
| loop gain at 1 kHz, short | 61.0 dB |
| crossover, short | 4.95 MHz |
| phase margin, short | 91.8 deg |
| gain margin, short | 15.8 dB |
| loop gain at 1 kHz, at the knee | -2.5 dB |
| pass current settles within 5 % after a short from 5 mA | 0.42 us |
| limit current from VIN, 50 uA load | 1.43 uA |
| limit current from VOUT, 50 uA load | 0.07 uA |

At the knee the limit has only begun to act and its loop gain is below 1. In the short the loop has one dominant pole at N1. The second drive chain raised the gain from N1 to the pass current at full load, so the crossover in the short moved from 0.78 to 4.95 MHz at tt, with the phase margin still above 90 deg.

The Verilog-A model carries the limit as the comparator's output against the pass current, fitted in the short at each corner (the note Behavioural model). Its current into a 1 Ohm short is within 0.8 % of the transistors' at every corner, which the project row model_short_current holds to 10 %.

## Not run

- Mismatch. From its area the replica's own mismatch is estimated at about 3 % at one sigma, so a 3-sigma short at ff_hot would come near 14 mA. This was not simulated.
- Self-heating of the pass device, which is not modelled.
- A short at VIN below 1.62 V.
- The block testbench at corners other than tt in CI.
