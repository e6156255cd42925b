# Mirror ratio raised alone

## What failed

To cut the ground current at 5 mA we first raised the ratio between the pass device and its gate diode from N = 4 to N = 8 and N = 12, with a single diode and nothing else changed. The ground current at 5 mA fell from 1.68 mA to 880 and 610 uA at tt, but the loop bench on the schematic read:

| N | Phase margin, worst | Gain margin, worst |
|---|---|---|
| 4 | 51.3 deg at ff_hot, 50 uA | 5.7 dB at ff_hot, 2 mA |
| 8 | 41.2 deg at ff_hot, 50 uA | 5.5 dB at ff_hot, 5 mA |
| 12 | 18.9 deg at ff_hot, 5 mA | 2.1 dB at ff_hot, 5 mA |

## Cause

Both ends of the load range suffer. At 50 uA the diode carries only I_pass / N, so its conductance, and the gate pole with it, falls as 1/N (about 17 MHz at N = 12 against a 9 MHz crossover). At 5 mA the diode's conductance also falls as 1/N while the drive chain's transconductance rises: xmcs carries I_pass / (M N) at a lower overdrive, so the chain's gain from N1 to the pass current grows about as the square root of M N. At N = 12 the inner loop crossed over at 71 MHz at ff_hot instead of 31 MHz, above the buffer's own poles.

## Fix

The ratio now rises with the load. A second gate diode, xmdb, conducts beside xmdl until its source device xmcap reaches about 90 uA, so N is 3.2 at light load and rises towards 14 at full load, where xmdl alone carries the increments. xmcs was narrowed from 60 to 40 um, which keeps its gm per unit current near the first version's at 5 mA, so the inner crossover stays near 45 MHz. A source resistor on xmcs gave the same margins on the schematic (1 kOhm rppd, 12.1 dB), but the narrower device needs no resistor in the drawn cell and gave the same supply rejection at ss, 85 C and 1.62 V.

## Runs

Loop, iq and psrr benches at tt, ss_cold, ff_hot and ss with 85 C and 1.62 V, on scratch copies of the cells with the amplifier's schematic, outside CI and not kept.
