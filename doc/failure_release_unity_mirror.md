# Release path with a 1:1 output mirror

## What failed

With xom and xopm each one unit of their mirror inputs, the 1 us release showed no ripple at any corner and peaked at 1.258 to 1.262 V, but the loop run with the path conducting (`benches/loop_release.sp`, 50 uA) left only 10.4 dB of gain margin at ff_hot on the extracted amplifier, at an N1 sink of 1.9 uA (FB 37 mV above VREF). The same run with the path off gives 14.7 dB at that load and corner. On the schematic the worst point read 11.8 dB, so the extraction costs about 1.4 dB.

## Cause

Just past its threshold the path's pair still carries most of its incremental gain, about 35 uS, which the 1:1 mirror puts into N1 beside the compressed input pair. At ff_hot the FB break's crossover moves from 2.3 to 3.4 MHz there and the gain margin falls by about 4 dB. 10.4 dB leaves nothing for mismatch.

## Fix

The output mirror is 2:1 down (xopd two units, xopm one), which on the schematic gave 13.8 dB at ff_hot and 16.4 dB at tt at the worst sink value.

## Runs

`signoff sim signoff/ldo.toml loop_release` at tt, ss_cold and ff_hot with N1 sinks of 1 to 2.5 uA, and a finer sweep from 1.6 to 2.2 uA at ff_hot, with the amplifier extracted. The 2:1 run was on the schematic at tt and ff_hot.
