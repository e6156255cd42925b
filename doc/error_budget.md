# Output voltage error budget

The loop holds FB at VREF plus the input error of the error amplifier, and the divider sets VOUT = V(FB) / ratio with a nominal ratio of 0.5 (two strings of four equal 15 kOhm rppd units). With VREF at 0.6 V, the output error therefore splits into the divider ratio error and the amplifier input error referred to VOUT, which is twice V(FB) − V(VREF). The amplifier input error holds both the random offset of the input pair and folding devices and the systematic part that moves with load, supply and temperature.

The specification allows 36 mV of output error (1.164 to 1.236 V, untrimmed, over line, load, temperature, corners and mismatch), judged on the mean plus and minus three sigma of 30 samples. The error of VREF itself comes from outside the macro and is not in this budget. Every run drives VREF at exactly 0.6 V through 10 kOhm, so an error of VREF adds twice over to VOUT on top of the figures here.

## Bench and runs

The budget bench (`benches/budget/budget.sp`) is the dc bench with the same supply, reference, enable and mirrored load sink, and it also saves FB (`v(xdut.fb)`) and VREF. `python3 scripts/measure.py budget` averages the last 0.5 us of the 5 us run, fails if VOUT has not settled or is not regulating, and prints these figures:

| Figure | Unit | Definition |
|---|---|---|
| vout | V | V(VOUT) |
| divider_error_mv | mV | 1.2 V × (0.5 / ratio − 1), with ratio = V(FB) / V(VOUT) |
| amp_error_mv | mV | 2 × (V(FB) − V(VREF)) |

Both error figures carry the sign of the VOUT shift they cause, so they add up to VOUT − 1.2 V to first order. The error amplifier is its extracted layout (C only), and the other blocks, the divider included, are on the schematic.

`make budget` makes six runs, each in its own folder under `build/budget/`, two simulations at a time, and then prints the table below with `python3 scripts/budget.py build/budget`. It took about 9 minutes. CORNER stands for tt, ss_cold and ff_hot.

| Run | Command | Gives |
|---|---|---|
| mismatch_CORNER | `signoff sim benches/budget/budget.toml budget -j 2 --corner CORNER --samples 30 --at vdd=1.8 --at temp=27 --at iload=1m --out build/budget/mismatch_CORNER` | divider and amplifier 3 sigma from 30 samples, and from its nominal run VOUT at the centre point without mismatch |
| sweep_CORNER | `signoff sim benches/budget/budget.toml budget -j 2 --corner CORNER --samples 0 --at vdd=1.62,1.98 --at temp=-40,85 --at iload=50u,5m --out build/budget/sweep_CORNER` | VOUT without mismatch at the eight combinations of supply, temperature and load |

The contributions are formed as follows:
- Divider ratio mismatch and amplifier offset are three times the sample standard deviation of divider_error_mv and amp_error_mv over the 30 samples at 1.8 V, 27 C and 1 mA.
- The systematic offset is VOUT − 1.2 V at tt without mismatch at the same centre point. It is the same figure in every column.
- Load regulation is VOUT at 5 mA less VOUT at 50 uA, and line regulation is VOUT at 1.98 V less VOUT at 1.62 V. Each is the largest of its four pairs in the sweep, with its sign.
- For temperature and process, VOUT is averaged over the four supply and load extremes at each temperature, which takes out load and line regulation. The figure is the larger shift of the two averages from the tt centre point, so the ss_cold and ff_hot columns include the process shift.
- The worst-case sum adds the magnitudes, and the RSS sum is the root of the sum of their squares.

## Contributions

All figures are in mV, from `make budget` (the runs above and `python3 scripts/budget.py build/budget`).

| Contribution | Planned | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| divider ratio mismatch, 3 sigma of 30 samples | 6 | 2.75 | 2.75 | 2.75 |
| amplifier offset, 3 sigma of 30 samples | 15 | 16.35 | 16.27 | 16.42 |
| systematic offset, tt centre point | 9 with the next two | −0.08 | −0.08 | −0.08 |
| load regulation, 5 mA against 50 uA | | −0.79 | −1.59 | −0.69 |
| line regulation, 1.98 V against 1.62 V | | +0.23 | +1.03 | +0.11 |
| temperature and process | 4 | −0.11 | −0.32 | −0.06 |
| worst-case sum | 34 | 20.31 | 22.04 | 20.11 |
| RSS sum | | 16.60 | 16.61 | 16.66 |

The same runs give these checks:

| Check | tt | ss_cold | ff_hot |
|---|---|---|---|
| VOUT 3 sigma of the 30 samples (mV) | 15.92 | 15.84 | 15.98 |
| correlation of the divider and amplifier samples | −0.24 | −0.24 | −0.24 |
| VOUT at the centre point without mismatch (V) | 1.19992 | 1.19991 | 1.19993 |
| largest VOUT error of the sweep without mismatch (mV) | −0.64 | −1.45 | −0.52 |

The amplifier offset is 1.3 to 1.4 mV above its planned 15 mV at every corner, and every other term is well inside its share. The systematic offset with load and line regulation takes at most 2.7 mV of the planned 9 mV, and temperature and process 0.3 mV of 4 mV. Because the amplifier offset dominates, a lower output error would need a smaller offset of the input pair and folding devices rather than better regulation.

## Against the specification

| Figure | Output error | Allowed |
|---|---|---|
| worst-case sum, worst corner (ss_cold) | 22.0 mV | 36 mV |
| RSS sum, worst corner (ff_hot) | 16.7 mV | 36 mV |
| vout_accuracy from the CI run, `signoff run signoff/ldo.toml` | 1.1828 to 1.2170 V, that is −17.2 and +17.0 mV | 1.164 to 1.236 V |

The CI run gave vout_accuracy of 1.1834 to 1.2169 V at tt, 1.1828 to 1.2168 V at ss_cold and 1.1835 to 1.2170 V at ff_hot, each the mean plus and minus three sigma of 30 samples at every combination of supply, temperature and load.

The RSS sum agrees with the measured accuracy within 0.6 mV, which is expected when one random term dominates. The worst-case sum is pessimistic. It adds the full load and line swings, while the output moves by only about half of each on either side of the averages used for temperature and process. Without mismatch, the largest error over the 24 sweep points was −1.45 mV at ss_cold, against 3.0 mV for the four systematic terms of that column.

## Mismatch figures

Every mismatch figure here and the sample spread of vout_accuracy come from 30 samples. Their 3 sigma figures therefore carry a standard error of about 13 %, so the 1.3 to 1.4 mV by which the amplifier offset exceeds its plan is within the uncertainty of the estimate. The seeds are fixed and the same draw is used at every corner, so the three columns are not independent estimates. This is why the divider term and the correlation are equal in every column.

The VOUT 3 sigma of the samples (15.8 to 16.0 mV) is a little below the RSS of the two mismatch terms (16.5 to 16.7 mV), because the two happen to correlate by −0.24 in these 30 draws. For independent sources, 30 samples give a correlation with a standard error of about 0.19, so the draws are consistent with independent divider and amplifier mismatch.

## Not covered

- Mismatch was run at the centre point only (1.8 V, 27 C and 1 mA), with the process, resistor and capacitor models of each corner but not its own supply and temperature. The budget does not show how the offset changes at the extremes, which the vout_accuracy row of the CI run holds.
- The divider is on the schematic. Its 2.75 mV covers the kit's mismatch of the eight rppd units, but no gradient, contact or wiring resistance, because the divider is not drawn.
