# Model check read a warning of the limit fit

The first fit of the current limit let the narrowing grid try thresholds above the highest pass current of the gate sweep. There the limit's tanh is exactly zero at every point, the least-squares scale divided zero by zero, and numpy printed a RuntimeWarning with the source line `scale = float(shape @ current / (shape @ shape))` into the bench's log. At ss_cold the sweep ends near 18 mA, below the top of the grid, so it happened in the first run there (`signoff sim signoff/ldo.toml model -j 2 --corner ss_cold,ff_hot`). The figures were unharmed, but `make model-check` reads every `name = value` line of the log, took the warning's source line for a figure and stopped with "is not a number". On a copy with the half-width pass device patch it stopped there before it reached the mirror ratio, so the planted fault would no longer have been caught for the reason it names.

The shared least-squares scale now gives an infinite error for a shape that is zero everywhere, as the relative-error scale already did. The unit test on numerical warnings fits the limit as it was fitted at ss_cold, with the sweep ending at 18 mA. The patched copy then stopped at "the fitted mirror ratio is 5.92, not 11 within 12.5%".
