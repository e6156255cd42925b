# Output sag on a fast supply fall

## What failed

The shallow dip (VIN from the corner's supply to 1.52 V in 1 us at 5 mA) stayed above the lockout's falling threshold, but VOUT sagged for the whole falling edge and rose for the whole return, to 1.1637 to 1.2328 V at tt and 1.1506 to 1.2444 V at ff_hot, against 1.164 to 1.32 V.

## Cause

GATE and N1 must follow VIN down by about 0.5 V. Cc holds N1 against X, which follows VOUT and not VIN, so N1 can only move while the first stage charges Cc. At 0.46 V/us that is about 1 uA, and with gm1 near 50 uS at 85 C it needs 23 mV of error at FB, which is 46 mV at VOUT. Supply rejection at 10 kHz is the same limit in small signal, gm1 over 2 pi f Cc times the divider ratio.

## Attempts

- A 200 kOhm and 2.2 pF branch from VIN to N1 changed the sag by under 3 mV. N1 follows VIN anyway, so the voltage across such a capacitor barely moves. This is the cause of the older failure in the note Capacitor from N1 to VIN.
- A current copy of Cc from VIN (the supply feedforward) with its common-gate bias stacked on its sink reference put the gate bias near 1.5 V at ss_cold, so the 0.5 uA copy feeding it sat in triode at 1.62 V. N1 took 0.2 uA more than it gave, which moved VOUT by -7 mV, and BF followed VIN down, so the capacitor passed no current during the edge.

## Fix

The supply feedforward block places four cap_cmim units (the same as Cc) from VIN on the source of a common-gate NMOS whose drain is N1, so the supply edge itself takes Cc's charge out of N1. Its gate has its own strong-inversion diode, so the source sits a few hundred millivolts above VSS and the 0.5 uA sink stays in saturation. A PMOS copy returns the standing 0.5 uA to N1. The source node is out of the loop, so its pole (about 0.5 MHz) does not reach the loop gain. The dip now reads 1.182 to 1.219 V at tt, 1.190 to 1.207 V at ss_cold and 1.176 to 1.227 V at ff_hot. The lowest point comes after the return, while the capacitor, pushed up by the rising edge, discharges at 0.5 uA.

## Runs

`signoff sim signoff/ldo.toml dip --at vdip=1.52 --at iload=5m` at tt, ss_cold and ff_hot, and an ideal current-controlled copy of Cc's current in a scratch `ldo_core`, not kept.
