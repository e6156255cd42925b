# Buffer nodes coupled in the first drawing

## What failed

With the first drawing of the error amplifier extracted, the loop bench read 43.8 deg at ff_hot and 2 mA at the VOUT break, against 45 deg, with the inner loop crossing over at 35 MHz. The schematic read more than 51 deg there.

## Cause

The X and Y tracks of the FVF buffer ran side by side for about 87 um in the P-row channel, which gave 19.5 fF between them. That capacitance sits across xmf2 from gate to drain and lowers the buffer's pole, which the inner loop crosses near at heavy load. Removing only that capacitor from the extracted netlist gave more than 50 deg, and removing X to VSS (23 fF) gave 49.9 deg.

## Fix

The buffer's devices were moved to the right end of both rows next to Cc, X takes the track nearest the N row so that Y lies on the far side of the channel, and each channel jumper is placed where the net's two tracks overlap. X to Y fell to 3.2 fF and the net totals of X and Y from 75 and 38 fF to 41 and 15 fF. Most of the remaining 22 fF from X to VSS is the bottom plate of Cc. The same check then read 68.5 deg at 2 mA, and the CI run reads 50.8 deg worst, at 50 uA.

## Runs

The ff_hot loop deck of a signoff run, rerun with plain ngspice at 2 mA and 50 uA on the extracted netlist with single capacitors removed, outside CI and not kept.
