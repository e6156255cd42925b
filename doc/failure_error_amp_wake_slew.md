# Wake-up spent in N1 slewing

## What failed

With the fixes for the wake-up kick in place, the regulator took 1.61 us from EN to within 2 % at tt with 1 mA. For the first 0.7 us VOUT did not move at all.

## Cause

N1 starts at VIN after shutdown and has to fall by about one PMOS threshold before the second stage conducts. Only the first stage moves it, at its tail current over Cc, about 1 V/us. By the time the second stage woke, the soft-start ramp had already passed VREF, so the ramp did nothing.

## Fix

A weak PMOS (1u/4u) from N1 towards VSS, with its gate on N2, pulls N1 down while N2 is still near VSS, which is only true before the second stage conducts. It turns itself off as N2 rises. The same scratch run then took 1.37 us. A later review found that at ff_hot and 50 uA the device still leaked 161 nA in regulation, so the path now also runs through a PMOS gated by VOUT, which is off once VOUT is within a PMOS threshold of N1, and through an NMOS switched by ENI. With the leak gone, the boost device was made stronger (4u/2u).

## Runs

The 1.61 and 1.37 us figures come from a scratch transient with an ideal bias step and the soft-start cell at tt, not kept. The CI figures come from the wake bench.
