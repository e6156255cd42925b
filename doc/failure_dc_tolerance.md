# Looser tolerance in the dc bench

## What failed

To cut the CI time of vout_accuracy (720 runs), the dc bench was run with reltol = 1e-3 instead of the 1e-4 of every other bench. Its CPU time fell by about a third, and at 38 points of tt, ss_cold and ff_hot across load, supply, temperature and mismatch the settled VOUT moved by under 0.001 mV. With a later change to the current limit's output hold (the note Hold on the current limit's output mirror), two of four runs at ff, -40 C and 1.98 V stopped with "Timestep too small" at the enable edge, and the same runs passed at 1e-4.

## Cause

The looser tolerance lets the step control take larger steps through the wake, where several nodes switch at once, and leaves less room when a step must be cut.

## Fix

The dc bench keeps reltol = 1e-4. Its print step of 50 ns (against 2 ns before) and one ngspice thread (the note ngspice threads in the system testbenches) give the CI time back.

## Runs

`ngspice -b` on run folders of `signoff run signoff/ldo.toml` with the option changed, and `signoff sim signoff/ldo.toml dc --corner ff_hot,ss_cold --at temp=-40 --at vdd=1.98 --at iload=5m,50u`, outside CI.
