# Overshoot boost, first versions

## What failed

- The first boost used an 8 um by 2 um lv pair with a 1 uA tail and a 0.7 uA threshold. It changed neither the release overshoot (104 mV at tt) nor the dip peak (1.53 V at tt).
- With a 4 uA tail, OP stayed 0.35 to 0.65 V below VIN for several microseconds after a VIN ramp, so xopm injected current into N1 after the wake, and the wake peak at ss_cold rose from 1.284 to 1.321 V.
- With xopm at 16 um (an output gain of eight), VOUT swung between 1.07 and 1.34 V for about 0.5 us during the dip recovery at ff_hot.

## Cause

- The small pair ran in moderate inversion, so it tipped over more than 30 mV at FB and only near the end of the 1 us release edge.
- OP is a diode node, and with xom off only the diode's own subthreshold current charges it towards VIN.
- A large output gain turns the boost into a bang-bang path around the main loop.

## Fix

The pair is 20 um by 1 um in weak inversion with a 5 uA tail and a 3 uA threshold, whose sink has its own 1 uA reference so that its ratio to the tail does not depend on BN. A 0.25 uA source (xokeep) holds OP at VIN while xom is off, and switches hold OZ at VSS and OP at VIN in shutdown. xopm is 8 um. The CI run reads a release peak of at most 1.280 V over 30 samples at each corner and a dip peak of 1.37 to 1.42 V. The dip peak still misses its 1.32 V (see signoff/pending), because at 1.1 to 1.4 V the bias and the buffer are starved, so X falls and drags N1 down through Cc while VIN returns. An xopm of 4 um gave 1.33 to 1.37 V on the schematic but a larger release overshoot, and was not kept.

## Runs

`signoff sim signoff/ldo.toml` loadstep, dip and wake at tt, ss_cold, ff_hot and ss_cold with temp=85, on scratch copies of the cells, not kept.
