# Bench load sink copied the wrong current

## What failed

The first load sink on VOUT was a 50 um by 1 um diode-connected sg13_hv_nmos mirrored 1:10 by a single 500 um finger of the same length. With VOUT at 1.2 V it copied 9.6 times the reference at 250 uA and only 9.0 times at 2.5 uA, so the 50 uA load came out near 45 uA. A 0.5 um length was worse (a 1:20 mirror copied 25.9 times at 2.5 uA).

## Cause

The two sides differed in finger width, so the width-dependent terms of the device model did not cancel between a 50 um and a 500 um finger. At short length the drain voltage (1.2 V on the sink against about 0.6 V on the diode) adds its own error, largest in weak inversion at light load.

## Fix

The sink is now built from equal fingers of 40 um by 2 um: one finger as the diode and 20 fingers (`ng=20`) on VOUT, fed with the bench current divided by 20. The function, dc, wake, loadstep, iq, shutdown, psrr and stress testbenches use this sink. We swept VOUT from 0 to 1.8 V on the sink alone with plain ngspice (a scratch deck, not kept) at the three process and temperature pairs of the corners.

| Models, temperature | Reference | Copy ratio at 1.2 V | Share of that current at 0.2 V | at 0.3 V |
|---|---|---|---|---|
| mos_tt, 27 C | 2.5 uA (50 uA load) | 20.9 | 0.92 | 0.93 |
| mos_tt, 27 C | 250 uA (5 mA load) | 20.0 | 0.77 | 0.91 |
| mos_ss, -40 C | 2.5 uA | 20.9 | 0.90 | 0.91 |
| mos_ss, -40 C | 250 uA | 20.0 | 0.81 | 0.93 |
| mos_ff, 85 C | 2.5 uA | 20.9 | 0.93 | 0.94 |
| mos_ff, 85 C | 250 uA | 20.1 | 0.72 | 0.88 |

Note that the light load is therefore about 52 uA rather than 50 uA, which errs on the heavy side. The iq testbench subtracts the measured sink current, so its figure is not affected. At 5 mA the sink needs about 0.3 V rather than 0.2 V to carry 90 % of its current, which only matters while VOUT is far below regulation.
