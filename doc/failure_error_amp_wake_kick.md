# Wake-up overshoot from the buffer output

## What failed

In the first cut the error amplifier left X (the FVF output, bottom plate of Cc) and the bias gates floating in shutdown. Leakage took X to about 1.78 V and N1 to VIN. When the bias current arrived at wake, the buffer pulled X down to VSS, because VOUT was still at 0 V and the buffer was out of range. Cc carried that 1.2 V step straight onto N1, the second stage turned fully on, and VOUT jumped from 0 V to 1.49 V in about 17 ns, peaking at 1.63 V at tt with 1 mA.

## Cause

The charge on Cc at wake was wrong. X must sit near VSS while VOUT is below the buffer's range, so any shutdown state in which X is high ends with a downward kick on N1.

## Fix

In shutdown the bias gates of the amplifier are pulled to VIN, N1 is pulled to VIN and the buffer's gate node Y is pulled to VIN, so the shunt device holds X at VSS. Cc therefore starts charged to VIN, and X can only rise at wake, which pushes N1 towards the safe side. With the fix the same run peaked at 1.1999 V.

## Runs

Both figures come from a scratch transient of the error amplifier, pass device and divider with an ideal 1 uA bias step and an ideal soft-start ramp, at tt, not kept. The committed wake bench now holds the peak at every corner.
