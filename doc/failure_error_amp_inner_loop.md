# Inner Cc loop unstable at 5 mA

## What failed

With the buffer on a fixed 1 uA follower current and 3 uA shunt current, the VOUT break of the loop bench read 60 deg at 50 uA but only 3 deg at 5 mA (tt). The loop through Cc, N1, the second stage, the pass device and the buffer crossed over near 56 MHz at 5 mA.

## Cause

The transconductance from N1 to the output grows with the load, roughly as the square root of the pass current once the common-source PMOS leaves weak inversion, so the inner loop's crossover rises from about 3 MHz at 50 uA to tens of MHz at 5 mA. The buffer's own poles stay where its fixed bias puts them, and near 50 MHz the buffer showed a peaking pole pair that took more than 70 deg.

## Fix

Two small PMOS devices with their gates on N1 copy the second-stage current into the buffer: 1/120 of it into the follower and 1/32 into the shunt device. At 50 uA they add almost nothing, and at 5 mA they raise the buffer current several times, so its poles move up with the inner crossover. The same scratch run then read 77 deg at 5 mA. Copies four and eight times stronger lowered the margin at 5 mA again, to 55 and 32 deg. We did not separate the cause of that. The drive chain's second version found it: the copy into the shunt device raises the shunt's gm faster than the follower's, and the buffer's own loop then rings (the note FVF buffer loop underdamped).

## Runs

Scratch loop benches of the error amplifier, pass device and divider with ideal bias at tt, not kept. The committed loop bench covers every load at every corner.
