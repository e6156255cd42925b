# Start-up bench without the start-up device

The bias core has a second stable point with no current, so the startup bench must give no time when the start-up device is missing. The nominal current of each run is IBAMP averaged over that run's last microsecond, and `scripts/measure.py startup` gives no time when it lies outside 0.4 to 2 uA. The start-up time is taken to 90 % of that nominal.

We checked this once outside CI. A copy of cells/bias.sp with `xst` commented out was put in place of the bias cell by a scratch configuration (the corners of signoff/ldo.limits.toml, the startup bench alone, `[library] schematic` pointing at the copy), and run as `signoff sim CONFIG startup -j 3 --corner tt,ss_cold,ff_hot`.

| Corner | Highest IBAMP after EN | Final IBAMP after EN | Final IBAMP on the VIN ramp | measure.py startup |
|---|---|---|---|---|
| tt | 10.5 nA | below 1 pA | 0.04 nA | no figure, exit 1 (IBAMP ends at 5.8e-05 nA) |
| ss_cold | 6.1 nA | below 1 pA | below 0.01 nA | no figure, exit 1 (IBAMP ends at 9.5e-07 nA) |
| ff_hot | 14 nA | 0.01 nA | 1.36 uA | no figure, exit 1 (IBAMP ends at 0.0102 nA) |

After EN the core stays at leakage at every corner and the bench gives no value, as it must. At ff_hot the 10 us supply ramp starts the core without the start-up device, through junction leakage and coupling, and it settles at a working 1.36 uA, so that half of the bench alone would not have caught the missing device at that corner. The EN half catches it everywhere.

These runs were made outside CI on the cells of commit a5df525 and are not kept. A planted fault for the same slip is listed in signoff/pending.
