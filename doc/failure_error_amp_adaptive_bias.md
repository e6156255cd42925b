# Load-adaptive first stage raised the offset

## What failed

To lift the supply rejection at 5 mA, a first version copied a tenth of the second-stage current into the tail and into both folding sinks. At tt it raised the rejection at 10 kHz from 38.5 to 43.3 dB, but the mismatch run of the dc bench gave a sigma of 14 to 15 mV on VOUT at 5 mA, and vout_accuracy missed at tt (mean minus 3 sigma down to 1.149 V).

## Cause

The adaptive sink devices were 2u/0.5u and carried about 15 uA each at 5 mA, so their threshold mismatch (about 7 mV for an sg13_hv NMOS of 1 um2) reached the input almost unscaled. A run with mismatch enabled on one group of devices at a time gave 2.3 mV of the 4.9 mV sigma at 50 uA to the adaptive, tracking and boost devices together, and 3.5 mV to the folding sinks. At ss_cold the extra sink current also pushed N1 against its lower limit, and the rejection there fell to 23 dB.

## Fix

The adaptive devices were removed. The second stage now uses M = 4 with a 60 um common-source PMOS and the divider draws 20 uA. With Cc at 2.4 pF the rejection was 42.3 dB at tt and 44.5 dB at ff_hot in the CI run, while ss_cold still missed (listed in signoff/pending). Cc was later raised to 2.65 pF for phase margin, and README.md gives the figures of the current cells.

## Runs

The 14 mV sigma comes from `signoff sim signoff/ldo.toml dc --corner tt` with the earlier cell. The split of the sigma by device group and the rejection figures come from scratch runs (30 and 20 seeds, operating points and AC), not kept. The committed figures are from the CI run.
