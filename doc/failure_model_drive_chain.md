# Model after the drive chain's second version

## What failed

With the new drive chain the model read the load-step undershoot 26 to 28 % high at tt (85 mV against 66 mV), against the 20 % row.

## Cause

Two changes of the circuit were missing from the model. The gate node's law has a knee where xmdb reaches its cap, which a single EKV diode with a standing current cannot follow. More important, xmty copies half of the second-stage current into the buffer's follower, so when N1 falls in the load step the follower's Vgs rises and X falls by up to about 70 mV, which Cc passes back into N1.

## Fix

The gate node has a second diode of the same law, capped smoothly (`rb`, `icap`), and Cc is driven by VOUT less `xs ln(1 + isink / ix)`, fitted to X in the sweep of N1. The shift is referred to VOUT through the buffer's gain read at 1 MHz. The same tracking makes N1's own admittance smaller than c1 plus Cc, so c1 is taken from it with the model's own slope of the shift. A first version of that correction had the wrong sign and read c1 as -0.9 pF at ss_cold, which the bench refused. The model now reads the undershoot 13 to 15 % high in the CI run.

`mirror_ratio` is now the pass current over both gate diodes at 5 mA. xmdb still adds a little above its cap, so the fitted ratio is 11.0 at tt, against 14 for xmdl alone. `make model-check` holds it to 11 within 12.5 %.

## Runs

`signoff sim signoff/ldo.toml model` at tt, ss_cold and ff_hot with the amplifier extracted, outside CI.
