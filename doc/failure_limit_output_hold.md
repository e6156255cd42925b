# Hold on the current limit's output mirror

## What failed

LP, the input of the current limit's output mirror, carries no current while the limit and the saturation clamp are idle, so only leakage held it near VIN. At -40 C the loop and rejection benches then found no operating point without ngspice's transient fallback (the note Loop bench operating point). Three holds were tried.

| xlk | Effect |
|---|---|
| 0.3 um by 20 um PMOS, gate at VSS | operating points converge, but about 0.8 uA at ff and 1.98 V, which the limit's comparator must sink before xmo acts: the knee rose by 0.9 mA and the short at ff_hot to 13.4 mA |
| 0.3 um by 20 um PMOS, gate on the limit's IBIAS | about 8 nA, but the dc bench's wake stopped with "Timestep too small" at ff, -40 C and 1.98 V |
| 0.3 um by 80 um PMOS, gate at VSS (kept) | 0.05 to 0.2 uA, operating points converge, knee 9.8 to 10.9 mA |

## Cause

A hold from IBIAS moves with the bias at wake, and the fast edge of that node with xsat's exponential turn-on on LP stalled the step control at one corner. A hold with its gate at VSS needs no bias and does not move, but its current grows with the square of its overdrive, so it must be long.

## Fix

xlk is 80 um long with its gate at VSS.

## Runs

`signoff sim signoff/ldo.toml limit`, `loop --corner ss_cold` and `dc --corner ff_hot --at temp=-40 --at vdd=1.98` on the cells as they stood, outside CI.
