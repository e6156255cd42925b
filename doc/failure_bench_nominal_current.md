# Nominal bias current could not be chosen by a parameter

## What failed

The startup testbench needs the nominal IBAMP current of each corner, so that a core stuck at leakage gives no start-up time. We first wrote it as `.param inom = {temper < 0 ? 0.75u : temper > 50 ? 1.2u : 1.0u}`. ngspice 45 stops on that line with `Undefined parameter [temper]`.

## Cause

ngspice evaluates `.param` expressions when it reads the netlist, before any analysis has a temperature. `temper` exists only in expressions that are evaluated during the run, such as those of a behavioural source.

## Fix

A behavioural voltage source picks the value at run time and writes it as the node `nominal`, in uA:

```
.param nominal_cold=0.70 nominal_typical=1.0 nominal_hot=1.36
bnominal nominal 0 v = temper < 0 ? {nominal_cold} : (temper > 50 ? {nominal_hot} : {nominal_typical})
```

The testbench saves v(nominal) beside i(vamp), and `scripts/measure.py startup` times IBAMP to 90 % of it. The values are the bias block's own output at each corner, from benches/blocks/bias.sp run at tt, ss_cold and ff_hot.

## Later

A nominal picked by temperature alone was wrong at the crossings of process and passives (ff with wcs resistors at 85 C settles near 1.07 uA against 1.36 uA). The behavioural source was removed, and the measurement now takes the nominal from IBAMP over the last microsecond of the same run, held to 0.4 to 2 uA (see bias_startup_check.md).
