# Loop bench operating point at tt

## What failed

After the drive chain's second version, the loop bench stopped at tt with "Transient op failed, timestep too small" at 50 uA. Dynamic and true gmin stepping and source stepping had failed before the transient fallback. ss_cold and ff_hot converged, and every transient bench converged at every corner.

## Cause

The regulator has a second DC solution with the self-biased reference off, and the bias-good hold adds a third in which N1 is held at VIN. From the default starting point the Newton steps at tt wander between them. Which cases converge changed with small edits of unrelated devices, so no circuit change was kept for it.

## Fix

The loop bench sets a nodeset of 1.2 V on VOUT, and the regulator's configurations add a 1e13 Ohm shunt from every node to ground (`rshunt` in `[spice] options`). Either alone still failed at tt. The shunt adds under 0.2 pA per node at 1.98 V. The post script still refuses an operating point with VOUT outside 1.1 to 1.3 V.

## Runs

The loop deck of `signoff sim signoff/ldo.toml loop --corner tt` rerun by hand with and without the nodeset and the shunt, outside CI and not kept.
