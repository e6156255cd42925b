# ngspice threads in the system testbenches

## What failed

The block testbenches set `num_threads=1`, but the system testbenches did not, so ngspice evaluated the kit's OSDI devices on several threads in every CI run. A dc run of the vout_accuracy row at tt took 10.6 s of CPU time for 5.8 s of wall time, and with the 720 runs of that row alone the CI's CPU time counted every thread.

## Cause

ngspice starts its device evaluation on as many threads as the machine offers unless a deck sets `num_threads`. `OMP_NUM_THREADS=1` in the environment did not change it.

## Fix

Every deck in `benches/` and every deck that `scripts/model_bench.py` writes sets `num_threads=1` at the head of its control section. The same dc run takes 6.6 s of CPU time on one thread. Runs in parallel come only from signoff's `-j`.

## Runs

`ngspice -b run.sp` on the run folder of `signoff sim signoff/ldo.toml dc --corner tt`, with and without the setting, timed with `/usr/bin/time`, outside CI.
