# Lockout: first cut

The first lockout compares an rppd tap of VIN with VREF on an lv PMOS pair. Its stage-two output (LOCK) is precharged high in shutdown and held up by a weak always-on PMOS stack. A release node (REL) can only be pulled up through a copy of IBIAS, against a weak NMOS stack gated by VIN. The hysteresis switch shorts the lowest of 40 units while locked, so the tap is 15/39 of VIN locked and 16/40 running.

## What works

On the slow ramp of benches/lockout.sp with the nominal models, the thresholds sit where the divider puts them, and the lock holds at 1.1 V at every corner.

| Corner | falling_v | rising_v | current at vdd | release after bias good, 1.62 V |
|---|---|---|---|---|
| tt | 1.488 V | 1.574 V | 2.24 uA | |
| ss_cold | 1.491 V | 1.574 V | 1.93 uA | 446 ns |
| ff_hot | 1.492 V | 1.570 V | 3.29 uA | 260 ns |

With mismatch, 16 of 30 samples at ss_cold finished before the run was stopped. They gave a falling threshold of 1.476 to 1.505 V, a rising threshold of 1.558 to 1.587 V, 1.82 to 2.03 uA, and a release 353 to 766 ns after the bias was good. Four samples fell below 1.48 V, because the falling threshold sits about 9 mV under its 1.50 V target.

## What failed

- Supply ramp. With EN held high and VIN ramped from 0 to 1.8 V in 10 us, RUN follows VIN between about 0.8 and 1.2 V at ss_cold, and near 0.3 to 0.45 V and 1.08 to 1.17 V at ff_hot. The measure refuses these runs, so the lockout rows fail at every corner.
- Release time (W4). The release at ss_cold and 1.62 V comes 446 ns after IBUV reaches 90 % of its current, against 0.1 us.
- Current. At ff_hot and 1.98 V the block draws 3.29 uA, against 3 uA.

## Cause

- During the ramp, the lv pair's OK node rises to about VREF with almost no tail current, which we take to be thin-oxide gate leakage. OK partly turns on the LOCK pull-down, and the weak pull-up on LOCK loses. The IBIAS diode also lags VIN by 0.2 to 0.3 V, so the IBIAS copy that feeds REL passes a few nA. At 0.8 to 1.1 V the weak NMOS stack on REL, whose gate is at VIN, is weaker than that.
- The release waits for the tap. The string is off in shutdown and charges as a distributed RC line. At 4 MOhm the tap needed about 1.5 us at tt to come within the overdrive, and at 1.6 MOhm it still needs a few hundred ns at ss_cold. The lv pair's gate capacitance also couples the rising TAIL into the tap, which lifts it by up to 40 mV at wake.
- The 1.6 MOhm string takes about 1.3 uA at ff_hot with res bcs, on top of the 1.33 uA IBUV reference and the 0.33 uA tail.

## Next

- Hold. LOCK and OK need an element that is strong below about 1.2 V and costs nothing when running. A shorter xn2 (0.5u/4u) with a two-device pull-up stack already moved the ss_cold limit from 1.2 to about 1.1 V in a scratch run.
- Speed and current pull against each other through the string's RC, which grows with the square of its resistance. A higher sheet resistance would ease both, but the architecture asks for an rppd ratio.

## Runs

The figures come from `signoff sim signoff/ldo.toml lockout` at each corner with `--samples 0`, and from scratch decks of the wake and the supply ramp at tt and ss_cold, which were not kept.
