# Capacitor from N1 to VIN

## What failed

To make N1 follow VIN at 10 kHz we tried a 0.66 pF cap_cmim from N1 to VIN. Supply rejection at 10 kHz fell by 0.2 to 0.4 dB at every corner instead of rising, and the VOUT break of the loop bench fell to 0.5 deg at ff_hot and 2 mA.

## Cause

At 10 kHz the loop already drives N1 by 1.27 V for each volt on VIN (ss_cold, 5 mA), because GATE must rise 9 % more than VIN to cancel the output conductance of the pass device. A capacitor to VIN supplies no current toward that extra swing. It only adds to the N1 node, which lowers the share of Cc in the inner loop and its phase at the crossover.

## Fix

The capacitor was removed. Supply rejection at ss_cold is met by a larger pass device and a 2.2 pF Cc with the standing current into GATE, which restores the light-load margin that the smaller Cc costs.

## Runs

`signoff sim signoff/ldo.toml psrr` and `loop` at the three corners on a scratch copy, and an AC probe of N1, X and GATE at 10 kHz, not kept.
