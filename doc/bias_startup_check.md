# Start-up bench without the start-up device

The bias core has a second stable point with no current, so the startup bench must give no time when the start-up device is missing. We checked this once by hand. A copy of cells/bias.sp with `xst` commented out was simulated in benches/startup.sp with plain ngspice at each corner, and the waveforms were passed to `scripts/measure.py startup`.

| Corner | Highest IBAMP after EN | Highest IBAMP on the VIN ramp | measure.py startup |
|---|---|---|---|
| tt | 24 nA | 0.4 nA | no figure, exit 1 (never reaches 0.9 uA) |
| ss_cold | 16 nA | 0.2 nA | no figure, exit 1 (never reaches 0.63 uA) |
| ff_hot | 29 nA | 1.38 uA | no figure, exit 1 (never reaches 1.22 uA after EN) |

After EN the core stays at leakage at every corner and the bench gives no value, as it must. At ff_hot the 10 us supply ramp starts the core without the start-up device, through junction leakage and coupling, so that half of the bench alone would not have caught the missing device at that corner. The EN half catches it everywhere.

These runs were made outside CI and are not kept. A planted fault for the same slip is listed in signoff/pending.
