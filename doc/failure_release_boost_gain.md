# Overshoot boost with a 20:1 output mirror

## What failed

With xom at five xod units and xopm at four xopd units, the 1 us release at ss_cold tripped the boost at about 9.85 us, pulled VOUT down by 18 mV and let it rise again to 1.246 V before it settled, a ripple of 48.5 mV after the first peak. At tt the fall from the peak undershot by 9 mV and the ripple read 9.9 mV. In the loop run with the path held conducting (`benches/loop_release.sp`, 50 uA, FB 25 to 36 mV above VREF) the loop was unstable at tt and ff_hot on the schematic: phase margin -13 to -42 deg at the two breaks and gain margin -3 to -9 dB at the FB break, with the crossover near 10 MHz.

## Cause

Past its threshold the boost mirrors xob's share of the pair current 20 times into N1. At about 35 uS for the pair this is about 0.7 mS, twelve times gm1, so the loop gain rises by about 21 dB while it conducts, more than the 13 dB of gain margin.

## Fix

We measured the release with xopm's output disconnected. The plain loop peaks at 1.261 V at tt, 1.262 V at ss_cold and 1.258 V at ff_hot, with no ring, so the boost was not what held the release peak. The output gain is now one half (xom one xod unit, xopd two units, xopm one), and with xokeep's 0.25 uA the path starts slightly later and gives at most about 0.9 uA. A 1:1 mirror was tried first (failure_release_unity_mirror.md).

The dip recovery still leans on the old boost. With the 2:1-down path the dip bench peaks at 1.373 V at tt, 1.340 V at ss_cold and 1.397 V at ff_hot, against 1.309, 1.296 and 1.317 V before, so the dip_peak row misses until the lockout and the clamp of N1 are in.

## Runs

`signoff sim signoff/ldo.toml loadstep` and `loop_release` at tt, ss_cold and ff_hot on the schematic, on scratch copies of the amplifier.
