# Current limit light-load current

## What failed

The first current limit had a 0.5 uA comparator tail and its own 0.25 uA branch to bias the drain hold. It drew 2.3 uA at 50 uA of load, and the ground current at tt rose from 77.9 to 80.2 uA on the schematic, above the 80 uA of the ground_current row.

## Cause

The row had only 2.1 uA to spare. The IBIAS diode alone takes the 1 uA that the bias block sinks, so the tail, the hold and the replica had to share about 1 uA.

## Fix

The tail is 0.25 uA, a quarter of the diode. The SENSE side of the pair, which carries nearly the whole tail at light load, feeds an NMOS diode, and a quarter of its current biases xmv, so the hold has no branch of its own. The output mirrors were raised to a gain of 40, so the full tail still gives 10 uA into N1. The limit now draws 1.4 uA from VIN and 0.07 uA from VOUT at 50 uA of load, and the ground current read 79.5 uA at tt on the extracted amplifier with the first drive chain (70.6 uA with the second).

## Runs

`signoff sim signoff/ldo.toml iq --corner tt --schematic` before and after, and `signoff sim signoff/ldo.toml iq --samples 0 --corner tt` on the present cells.
