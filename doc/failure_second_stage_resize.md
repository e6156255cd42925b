# Second stage widened for headroom

## What failed

At ss, 85 C and 1.62 V with 5 mA, N1 sat 37 mV above the source of its cascode. We first widened the common-source PMOS xmcs from 60 to 120 um and the N2 mirror three times (xmnd 60 um, xmno 240 um), keeping M = 4. N1 rose to 0.47 V and psrr_10k_slow_hot went from 22.5 to 38.1 dB, but the VOUT break of the loop bench then read 1 to 32 deg at 1 and 2 mA at every corner, with the inner loop crossing over between 36 and 51 MHz.

## Cause

The wider xmcs has more transconductance at heavy load, so the loop through Cc crosses over higher, while the larger N2 mirror lowers the pole at N2. The load-tracking devices xmty and xmtx had also kept their widths, so the buffer no longer received its 1/120 and 1/32 of the second-stage current. Scaling them back restored only part of the margin (32 deg at 2 mA, ss and 85 C).

## Fix

The headroom comes from the pass device instead. At ss_cold the 600 um device ran in triode with GATE at 0.42 V, which also pushed xmno and xmcs into triode. At 900 um (gate diode 225 um, N = 4 kept) GATE sits at 0.51 V there, and the second stage keeps its original sizes. The slow and hot crossing still missed 40 dB at the time.

## Runs

`signoff sim signoff/ldo.toml psrr` and `loop` at ss_cold with temp=85, and at tt, ss_cold and ff_hot, on scratch copies of the cells, not kept.

## Further attempts at the slow and hot crossing

| Attempt | psrr_10k_slow_hot | Cost |
|---|---|---|
| first cut, 600 um pass device | 22.5 dB | |
| xmcs 120 um, N2 mirror three times wider | 38.1 dB | inner loop 1 to 32 deg at 1 and 2 mA |
| 900 um pass device, 225 um gate diode | 28.5 dB | 2 deg at ff_hot and 50 uA |
| 800 um pass device at 0.6 um length | 23.6 dB | 4 deg at ff_hot and 50 uA |
| 900 um pass device with a twice wider N2 mirror | 31.4 dB | 2 deg at ff_hot and 50 uA |

All were schematic runs of `signoff sim signoff/ldo.toml psrr --corner ss_cold --at temp=85`, with Cc at 2.0 pF and the standing current into GATE. The 900 um pass device was kept. Closing this crossing needs headroom for N1 that the second stage cannot give at 1.62 V without raising the inner-loop crossover, for example a lower-threshold second stage or a cascode-free N1 node, which would change the architecture.

The drive chain's second version closed the crossing (40.3 dB on the extracted amplifier): xmcs now carries about 100 uA at 5 mA instead of 320 uA, which lifts N1 from 0.26 to 0.47 V there on the schematic (the note Drive chain, second version).
