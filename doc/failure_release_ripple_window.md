# Release ripple measured from the first peak

## What failed

The first form of `release_ripple_mv` took the peak-to-peak value of VOUT from the first local maximum after the release (9 us) to the end of the loadstep run (14 us). On the unchanged amplifier it read 70.6 mV at tt, 48.5 mV at ss_cold and 57.5 mV at ff_hot, and with the overshoot boost disconnected, where VOUT has a single peak and no ring at all, 57.7 to 62.1 mV.

## Cause

That window holds the first peak itself, so the figure is the fall from the peak to the regulated level plus any ring. Every design that regulates again before 14 us reads at least its release overshoot, 57 to 62 mV here, and a 10 mV limit could not be met by any release path.

## Fix

The window opens at the first trough after the first peak. A peak or trough is a turn of VOUT that reverses by more than 1 mV (TURN), so solver noise at the flat start is not taken for the peak. A fall that settles without turning gives no ripple. With a bump before the release peak, the bump is the first peak and the later peak counts as ripple in full, which is what a limit cycle during the edge looks like (ss_cold, 20:1 boost).

## Runs

`python3 scripts/measure.py loadstep` on the loadstep runs of `signoff sim signoff/ldo.toml loadstep` at tt, ss_cold and ff_hot, with the amplifier extracted and on the schematic with xopm disconnected.
