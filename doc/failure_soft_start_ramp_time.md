# Soft-start ramp too slow at ss_cold

## What failed

The ramp capacitor was first sized at about 1 pF for 1 uA, which gives the planned 1 V/us at tt. At ss_cold the bias current can be 25 % lower and cap_cmim is 10 % larger, so by hand the same capacitor needs about 0.88 us to reach 0.6 V against the 0.8 us wake-up budget. A first simulated cut of 0.78 pF (22.8 um square) with the 50 fF amplifier gate took 0.54 us at tt and 0.796 us at ss_cold, which leaves nothing for mismatch.

## Cause

The tt rate and the ss_cold time cannot both be met by one capacitor. The ratio between the corners is set by the bias current (0.75 against 1.0 uA) and the capacitor corner (1.1 against 1.0), which together slow the ramp by a factor of 1.5. The mirror also needs about 60 ns to pull its gate down from VIN before any current reaches the capacitor, and that delay is longest at ss_cold.

## Fix

The capacitor was reduced to 0.70 pF (21.5 um square). The ss_cold budget now holds with about 10 % margin, and the tt rate rises above 1 V/us.

| Corner | IBIAS | Rate | 0 to 0.6 V from IBIAS on |
|---|---|---|---|
| tt | 1.0 uA | 1.36 V/us | 0.49 us |
| ss_cold | 0.75 uA | 0.91 V/us | 0.72 us |
| ff_hot | 1.25 uA | 1.92 V/us | 0.35 us |

These come from `ngspice -b soft_start.sp` in benches/blocks. The ss_cold and ff_hot rows are the same testbench with the .lib lines changed to mos_ss and cap_wcs (mos_ff and cap_bcs), `.param vdd` and `ibias` set to 1.62 V and 0.75 uA (1.98 V and 1.25 uA), and `.temp` set to -40 (85). Twenty mismatch samples at ss_cold (mos_ss_mismatch, seeds 1 to 20, mismatch switched off in the testbench's own sink mirror) spread from 0.70 to 0.76 us.

Note that the error amplifier's soft-start input device and its wire load can present more than the 50 fF used here. With 80 fF the ss_cold time grows to 0.75 us, so the margin must be checked again in the wake testbench.

The finished bias block gives 0.70 uA at ss_cold rather than 0.75 uA. In the CI run the wake bench, which includes the ramp, takes 1.56 us at ss_cold against the 2 us row.
