# Standing current slowed the wake

## What failed

After the standing current into GATE was added, wake_time at ss_cold went from 1.56 to 1.82 us on the schematic and to 1.90 us with the first drawing extracted, against 2 us.

## Cause

The first xmpu was 80 um by 2 um, twenty IBIAS units, and the boost tail added five more. That tripled the gate area on IBIAS, which the 1 uA from the bias block must pull down before the input tail and the folding sinks conduct, so N1 started to fall about 0.3 us later. Gating the standing current by VOUT until the output was up did not help (1.81 us), which pointed at the IBIAS node rather than at GATE.

## Fix

xmpu is 13 um by 0.5 um. It is no longer a ratioed copy, and its current is about 20 uA at tt. wake_time reads 1.56 us at ss_cold in the CI run with the amplifier extracted.

## Runs

`signoff sim signoff/ldo.toml wake` at the three corners and at ss_cold with temp=85 and vdd=1.98, on the schematic, with N1, GATE, IBAMP and the tail printed, outside CI and not kept.
