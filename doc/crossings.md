# Crossings

The locked corners pair slow transistors with wcs resistors and capacitors at -40 C and 1.62 V, and fast transistors with bcs ones at 85 C and 1.98 V. The specification's ranges also allow the crossings between them, so before the corners are closed every block testbench and the short system testbenches are run once at each crossing below. This is done outside CI, and no row judges the results.

| Crossing | Transistors | Resistors and capacitors | Temperature | VIN |
|---|---|---|---|---|
| tt (reference) | tt | typical | 27 C | 1.80 V |
| ss_cold_low | ss | wcs | -40 C | 1.62 V |
| ss_cold_high | ss | wcs | -40 C | 1.98 V |
| ff_hot_low | ff | bcs | 85 C | 1.62 V |
| ss_bcs_cold | ss | bcs | -40 C | 1.80 V |
| ss_bcs_hot | ss | bcs | 85 C | 1.80 V |
| ff_wcs_cold | ff | wcs | -40 C | 1.80 V |
| ff_wcs_hot | ff | wcs | 85 C | 1.80 V |

ss_cold_low has the conditions of the locked corner ss_cold. It is kept because `make blocks` runs the block testbenches at tt alone. The HBT models stay typical, since no cell contains a bipolar device.

## How the crossings are run

`make crossings` calls `python3 scripts/crossings.py -j $(JOBS)`, where JOBS defaults to `nproc`. The script does the following:

- It copies the four block testbenches of benches/blocks (bias, enable, error_amp, soft_start) into build/crossings/ without their `.temp` line, because signoff sets the temperature itself and refuses a deck that sets its own. The copies sit two levels below the root, so their `../../cells` includes still resolve.
- It runs `signoff sim benches/crossings.toml BENCHES -j JOBS --corner CROSSINGS --out build/crossings/runs` with OMP_NUM_THREADS=1. Every run has its own folder, build/crossings/runs/spec/BENCH/CROSSING, one ngspice thread and seed 1.
- It writes build/crossings/table.md with every `name = number` line of each block run's ngspice log and the figures that scripts/measure.py prints for each system run, then a list of the runs that failed. It exits with 1 when any run failed or printed nothing.

benches/crossings.toml is a configuration of kind models that defines the crossings as corners, with no rows and no included limits. It lives outside signoff/, so the CI run of every configuration in signoff/ does not see it.

The system testbenches are startup (bias_startup), iq (ground_current, and ignd_5m_ua at 5 mA), psrr (psrr_10k, psrr_1m), function (function) and loadstep (load_undershoot, and release_peak_v for the release_peak row). The wake, dip, loop, dc, shutdown and stress benches were not run at the crossings, and neither were mismatch samples. Every run is on the schematic.

## Results

The figures below come from one run of `make crossings JOBS=3` on the cells with the corner repairs of commit e814269 (pass device 900 um, about 20 uA into GATE, 120 kOhm divider with its feed-forward capacitor, Cc 2.2 pF in four units and the overshoot boost), all on the schematic. All 72 runs (nine testbenches at eight crossings) finished and printed their figures, and none failed. The script prints the figures only, and the comparisons with the limits below were read from the table.

Rows met at every crossing:

- function, 1.1995 to 1.2002 V.
- psrr_10k, at least 40.55 dB (ss_cold_low). The first-cut cells missed at ss_cold_low with 38.18 dB and at ff_wcs_hot with 39.56 dB, and both now pass (41.39 dB at ff_wcs_hot).
- release_peak (project row), at most 1.267 V (ss_bcs_hot). The first-cut cells missed it at seven of the eight crossings, with up to 1.380 V at ff_wcs_hot.
- load_undershoot, at most 147.6 mV (ff_wcs_hot).
- bias_startup, at most 0.154 us (ss_cold_low, after EN).

Rows that miss at a crossing:

- The stretch row psrr_1m (at least 20 dB) misses everywhere, with 2.1 to 6.0 dB.
- ground_current is held at tt alone, where it reads 77.94 uA against 80 uA. At ff_hot_low and ss_bcs_hot it reads 95.5 and 92.3 uA, because the bias current and the standing current into GATE rise with temperature at fast transistors or bcs resistors. The specification gives this row at typical only, so nothing is listed.

The ground current at 5 mA is 1.65 to 1.75 mA. It is printed for the datasheet and gates nothing.

No block stops working at a crossing:

- The bias core settles between 0.70 uA (ss_cold_low) and 1.35 uA (ss_bcs_hot) and reaches 90 % of it at most 148 ns after ENI.
- The enable trip points lie between 0.557 V (falling, ff_hot_low) and 0.810 V (rising, ss_cold_high), inside the 0.3 V and 1.0 V levels of the port, with 62 to 93 mV of hysteresis. The enable block draws up to 129 nA with EN high (ff_wcs_hot) and up to 1.98 nA with EN at 0.3 V.
- The soft-start ramp runs at 1.19 to 1.49 V/us and ends 0.45 to 0.55 us after the bias starts.
- The FVF buffer keeps its slope down to a VOUT of 0.77 V at worst (ss_cold_low). In the block testbench at 1 mA N1 sits lowest at ss_cold_low, at 0.61 V.

Times named t_on_low, t_eni and the like are absolute times in seconds, as ngspice prints them, and currents without a unit in their name are in amperes.

## Figures

Every figure printed by the run above, from build/crossings/table.md. A name printed more than once in a run has its values in the order printed (startup: after EN, then after the VIN ramp; function: its four checkpoints).

| Bench | Figure | tt | ss_cold_low | ss_cold_high | ff_hot_low | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|---|---|
| bias | iamp | 1.0004e-06 | 7.0041e-07 | 7.2428e-07 | 1.3301e-06 | 9.3153e-07 | 1.3471e-06 | 7.1919e-07 | 1.0441e-06 |
| bias | iss | 1.0004e-06 | 7.0041e-07 | 7.2428e-07 | 1.3301e-06 | 9.3153e-07 | 1.3471e-06 | 7.1919e-07 | 1.0441e-06 |
| bias | iamp_ramp | 1.0004e-06 | 7.0041e-07 | 7.2428e-07 | 1.3301e-06 | 9.3153e-07 | 1.3471e-06 | 7.1919e-07 | 1.0441e-06 |
| bias | vsupply | 1.8 | 1.62 | 1.98 | 1.62 | 1.8 | 1.8 | 1.8 | 1.8 |
| bias | t_eni | 2.0109e-06 | 2.0112e-06 | 2.0112e-06 | 2.0104e-06 | 2.0112e-06 | 2.0116e-06 | 2.01e-06 | 2.0104e-06 |
| bias | t90_enable | 2.0186e-06 | 2.1589e-06 | 2.0204e-06 | 2.0201e-06 | 2.0346e-06 | 2.0235e-06 | 2.0176e-06 | 2.017e-06 |
| bias | t90_ramp | 6.8708e-06 | 9.0473e-06 | 7.5319e-06 | 6.0457e-06 | 8.1986e-06 | 6.4691e-06 | 7.3351e-06 | 5.4935e-06 |
| bias | vin_at_90 | 1.2367 / 1.2367 | 1.4657 / 1.4657 | 1.4913 / 1.4913 | 0.9794 / 0.9794 | 1.4757 / 1.4757 | 1.1644 / 1.1644 | 1.3203 / 1.3203 | 0.98883 / 0.98883 |
| bias | icell | 2.7221e-06 | 1.8842e-06 | 2.0934e-06 | 3.4924e-06 | 2.5342e-06 | 3.5441e-06 | 2.0866e-06 | 2.8686e-06 |
| bias | ipeak | 1.9397e-06 | 7.0041e-07 | 1.7489e-06 | 1.9554e-06 | 1.0134e-06 | 1.9878e-06 | 1.7748e-06 | 2.8118e-06 |
| bias | ioff | 3.7123e-11 | 3.0055e-11 | 2.8925e-11 | 1.1969e-10 | 2.9456e-11 | 5.7246e-11 | 2.7037e-11 | 1.2144e-10 |
| bias | ibamp_ua | 1.0004 | 0.70041 | 0.72428 | 1.3301 | 0.93153 | 1.3471 | 0.71919 | 1.0441 |
| bias | ibss_ua | 1.0004 | 0.70041 | 0.72428 | 1.3301 | 0.93153 | 1.3471 | 0.71919 | 1.0441 |
| bias | ibamp_ramp_ua | 1.0004 | 0.70041 | 0.72428 | 1.3301 | 0.93153 | 1.3471 | 0.71919 | 1.0441 |
| bias | ipeak_ua | 1.9397 | 0.70041 | 1.7489 | 1.9554 | 1.0133 | 1.9878 | 1.7748 | 2.8118 |
| bias | icell_ua | 2.7221 | 1.8842 | 2.0934 | 3.4924 | 2.5342 | 3.5441 | 2.0866 | 2.8686 |
| bias | ioff_na | 0.037123 | 0.030055 | 0.028925 | 0.11969 | 0.029456 | 0.057246 | 0.027037 | 0.12144 |
| bias | t_bias_enable_us | 0.007717 | 0.14769 | 0.009233 | 0.009728 | 0.02348 | 0.011892 | 0.007594 | 0.00654 |
| bias | t_bias_ramp_us | -3.1292 | -0.95269 | -2.4681 | -3.9543 | -1.8014 | -3.5309 | -2.6649 | -4.5065 |
| enable | vsupply | 1.8 | 1.62 | 1.98 | 1.62 | 1.8 | 1.8 | 1.8 | 1.8 |
| enable | t_on_low | 2.0109e-06 | 2.0117e-06 | 2.0115e-06 | 2.0102e-06 | 2.0115e-06 | 2.0119e-06 | 2.0098e-06 | 2.0102e-06 |
| enable | t_off_low | 4.0121e-06 | 4.0154e-06 | 4.0102e-06 | 4.0141e-06 | 4.0123e-06 | 4.0136e-06 | 4.0107e-06 | 4.0123e-06 |
| enable | t_on_full | 5.0068e-06 | 5.0079e-06 | 5.0063e-06 | 5.0071e-06 | 5.007e-06 | 5.0076e-06 | 5.0059e-06 | 5.0065e-06 |
| enable | t_off_full | 6.012e-06 | 6.0131e-06 | 6.0112e-06 | 6.0128e-06 | 6.0119e-06 | 6.0131e-06 | 6.0109e-06 | 6.012e-06 |
| enable | tb_on_low | 2.011e-06 | 2.0117e-06 | 2.0115e-06 | 2.0103e-06 | 2.0115e-06 | 2.0121e-06 | 2.0098e-06 | 2.0103e-06 |
| enable | tb_off_low | 4.0125e-06 | 4.016e-06 | 4.0105e-06 | 4.0145e-06 | 4.0127e-06 | 4.0141e-06 | 4.011e-06 | 4.0126e-06 |
| enable | eni_low | 2.8816e-10 / 2.8816e-10 | 1.1805e-12 / 1.1805e-12 | 1.1343e-12 / 1.1343e-12 | 7.6864e-08 / 7.6864e-08 | 1.1455e-12 / 1.1455e-12 | 8.9113e-09 / 8.9113e-09 | 2.2096e-11 / 2.2096e-11 | 6.9788e-08 / 6.9788e-08 |
| enable | enb_high | 1.8 / 1.8 | 1.62 / 1.62 | 1.98 / 1.98 | 1.62 / 1.62 | 1.8 / 1.8 | 1.8 / 1.8 | 1.8 / 1.8 | 1.8 / 1.8 |
| enable | eni_high | 1.8 / 1.8 | 1.62 / 1.62 | 1.98 / 1.98 | 1.62 / 1.62 | 1.8 / 1.8 | 1.8 / 1.8 | 1.8 / 1.8 | 1.8 / 1.8 |
| enable | enb_low | 2.8829e-10 / 2.8829e-10 | 1.2089e-12 / 1.2089e-12 | 1.5786e-13 / 1.5786e-13 | 7.6864e-08 / 7.6864e-08 | 1.2253e-12 / 1.2253e-12 | 8.9115e-09 / 8.9115e-09 | 2.2209e-11 / 2.2209e-11 | 6.9788e-08 / 6.9788e-08 |
| enable | t_up | 3.4778e-06 | 3.7182e-06 | 4.0646e-06 | 2.8301e-06 | 3.8856e-06 | 3.4722e-06 | 3.4172e-06 | 3.0556e-06 |
| enable | t_down | 8.9969e-06 | 8.9053e-06 | 8.4051e-06 | 9.6231e-06 | 8.6272e-06 | 9.0438e-06 | 8.9969e-06 | 9.3876e-06 |
| enable | vt_up | 0.72159 / 0.72159 | 0.75765 / 0.75765 | 0.80956 / 0.80956 | 0.62446 / 0.62446 | 0.78273 / 0.78273 | 0.72077 / 0.72077 | 0.71248 / 0.71248 | 0.65827 / 0.65827 |
| enable | vt_down | 0.65047 / 0.65047 | 0.6642 / 0.6642 | 0.73925 / 0.73925 | 0.55655 / 0.55655 | 0.70592 / 0.70592 | 0.64343 / 0.64343 | 0.65047 / 0.65047 | 0.59186 / 0.59186 |
| enable | iq_low | 3.9226e-11 | 9.3129e-14 | 1.0403e-13 | 1.9279e-09 | 9.521e-14 | 2.2507e-10 | 2.6696e-12 | 1.9805e-09 |
| enable | iq_high | 5.9344e-08 | 8.0033e-11 | 1.2574e-07 | 2.8173e-08 | 1.2841e-08 | 5.8243e-08 | 6.3995e-08 | 1.2931e-07 |
| enable | hysteresis_mv | 71.112 | 93.451 | 70.309 | 67.917 | 76.812 | 77.336 | 62.003 | 66.415 |
| enable | t_eni_rise_ns | 10.925 | 11.692 | 11.452 | 10.169 | 11.481 | 11.949 | 9.752 | 10.2 |
| enable | t_eni_fall_ns | 12.144 | 15.438 | 10.185 | 14.085 | 12.263 | 13.617 | 10.714 | 12.288 |
| enable | t_enb_fall_ns | 11.019 | 11.687 | 11.523 | 10.322 | 11.525 | 12.12 | 9.802 | 10.343 |
| enable | t_enb_rise_ns | 12.527 | 16.026 | 10.526 | 14.486 | 12.7 | 14.058 | 11.024 | 12.622 |
| enable | t_eni_rise_full_ns | 6.772 | 7.855 | 6.336 | 7.076 | 6.961 | 7.645 | 5.855 | 6.464 |
| enable | t_eni_fall_full_ns | 11.962 | 13.093 | 11.158 | 12.791 | 11.93 | 13.083 | 10.91 | 12.001 |
| enable | iq_en_high_na | 59.344 | 0.080033 | 125.74 | 28.173 | 12.841 | 58.243 | 63.995 | 129.31 |
| enable | iq_en_low_na | 0.039226 | 9.3129e-05 | 0.00010403 | 1.9279 | 9.521e-05 | 0.22507 | 0.0026696 | 1.9805 |
| error_amp | vout_fvf_low | 0.65291 | 0.7651 | 0.73293 | 0.5715 | 0.74622 | 0.67368 | 0.63349 | 0.55056 |
| error_amp | x_at_nominal | 0.49272 | 0.40941 | 0.41038 | 0.57629 | 0.40989 | 0.49913 | 0.48946 | 0.57687 |
| error_amp | y_at_nominal | 1.1247 | 1.1748 | 1.1635 | 1.0798 | 1.169 | 1.2034 | 1.0465 | 1.0736 |
| error_amp | slope_at_nominal | 0.78708 | 0.78719 | 0.78795 | 0.78632 | 0.78768 | 0.77366 | 0.80053 | 0.78711 |
| error_amp | v(vout) | 1.1999 | 1.1999 | 1.1999 | 1.1999 | 1.1999 | 1.1999 | 1.1999 | 1.1999 |
| error_amp | v(xamp.n1) | 0.89895 | 0.6067 | 0.98228 | 0.81741 | 0.79461 | 0.88232 | 0.91967 | 1.0061 |
| error_amp | v(gate) | 1.0338 | 0.73498 | 1.0976 | 0.97085 | 0.91627 | 1.0206 | 1.0509 | 1.1529 |
| error_amp | v(xamp.x) | 0.49265 | 0.40935 | 0.41033 | 0.5762 | 0.40985 | 0.49904 | 0.48942 | 0.57678 |
| error_amp | v(xamp.y) | 1.1247 | 1.1748 | 1.1635 | 1.0798 | 1.169 | 1.2034 | 1.0465 | 1.0736 |
| error_amp | v(xamp.tail) | 0.97608 | 1.06 | 1.0601 | 0.8847 | 1.06 | 0.98184 | 0.96548 | 0.88476 |
| error_amp | v(xamp.ff) | 0.19781 | 0.18388 | 0.18659 | 0.21089 | 0.1853 | 0.21874 | 0.17971 | 0.21211 |
| error_amp | v(xamp.fr) | 0.19721 | 0.18308 | 0.18603 | 0.21023 | 0.18464 | 0.21804 | 0.1792 | 0.21155 |
| soft_start | t_start | 3.5699e-07 | 3.5587e-07 | 3.5498e-07 | 3.5288e-07 | 3.5372e-07 | 3.5683e-07 | 3.5393e-07 | 3.5438e-07 |
| soft_start | t_low | 4.2422e-07 | 4.3147e-07 | 4.2842e-07 | 4.1395e-07 | 4.1503e-07 | 4.1805e-07 | 4.271e-07 | 4.2759e-07 |
| soft_start | t_high | 7.2088e-07 | 7.664e-07 | 7.538e-07 | 6.8164e-07 | 6.8588e-07 | 6.8654e-07 | 7.512e-07 | 7.5016e-07 |
| soft_start | t_end | 7.9505e-07 | 8.5017e-07 | 8.3516e-07 | 7.4855e-07 | 7.536e-07 | 7.5364e-07 | 8.3225e-07 | 8.308e-07 |
| soft_start | v_bias_on | -0.0014046 | -0.0011123 | -0.001265 | -0.0015053 | -0.0013397 | -0.0015824 | -0.0012006 | -0.0014132 |
| soft_start | v_enabled | 1.0368 | 1.1068 | 1.1085 | 0.95467 | 1.1077 | 1.0549 | 1.0119 | 0.95547 |
| soft_start | i_enabled | -2.0344e-06 | -1.9775e-06 | -2.0354e-06 | -2.0348e-06 | -2.0083e-06 | -2.0288e-06 | -2.0434e-06 | -2.0556e-06 |
| soft_start | i_bias | 1.0174e-06 | 9.9045e-07 | 1.0179e-06 | 1.0176e-06 | 1.005e-06 | 1.0147e-06 | 1.0218e-06 | 1.0273e-06 |
| soft_start | i_off_start | -5.2779e-14 | -4.4312e-15 | -5.5499e-15 | -9.0059e-12 | -5.019e-15 | -2.0131e-12 | -1.518e-14 | -9.4521e-12 |
| soft_start | i_off_end | -5.4637e-10 | -3.9635e-10 | -4.0041e-10 | -7.0136e-10 | -3.9835e-10 | -6.8972e-10 | -4.0473e-10 | -7.0358e-10 |
| soft_start | t_empty | 3.2283e-06 | 3.2306e-06 | 3.2265e-06 | 3.2297e-06 | 3.2263e-06 | 3.2311e-06 | 3.2253e-06 | 3.2299e-06 |
| soft_start | ramp_rate_v_per_us | 1.3484 | 1.1943 | 1.2294 | 1.4943 | 1.4768 | 1.4898 | 1.2342 | 1.2401 |
| soft_start | t_ramp_from_bias_us | 0.49505 | 0.55017 | 0.53516 | 0.44855 | 0.4536 | 0.45364 | 0.53225 | 0.5308 |
| soft_start | t_ramp_from_enb_us | 0.59505 | 0.65017 | 0.63516 | 0.54855 | 0.5536 | 0.55364 | 0.63225 | 0.6308 |
| soft_start | ramp_delay_ns | 56.995 | 55.871 | 54.977 | 52.877 | 53.722 | 56.828 | 53.933 | 54.384 |
| soft_start | ramp_at_bias_on_mv | -1.4046 | -1.1123 | -1.265 | -1.5053 | -1.3397 | -1.5824 | -1.2006 | -1.4132 |
| soft_start | ramp_enabled_v | 1.0368 | 1.1068 | 1.1085 | 0.95467 | 1.1077 | 1.0549 | 1.0119 | 0.95547 |
| soft_start | i_extra_ua | 1.017 | 0.98707 | 1.0175 | 1.0172 | 1.0033 | 1.0141 | 1.0216 | 1.0283 |
| soft_start | i_shutdown_na | 5.2779e-05 | 4.4312e-06 | 5.55e-06 | 0.0090059 | 5.0189e-06 | 0.0020131 | 1.518e-05 | 0.0094521 |
| soft_start | i_after_disable_na | 0.54637 | 0.39635 | 0.40041 | 0.70136 | 0.39836 | 0.68972 | 0.40473 | 0.70358 |
| soft_start | t_discharge_ns | 28.257 | 30.604 | 26.502 | 29.655 | 26.287 | 31.101 | 25.319 | 29.941 |
| startup | t_bias_us | 0.012764 / 0 | 0.15358 / 0.046662 | 0.014991 / 0 | 0.013629 / 0 | 0.029857 / 0 | 0.016944 / 0 | 0.011729 / 0 | 0.010959 / 0 |
| iq | ignd_ua | 77.941 | 64.118 | 63.513 | 95.45 | 76.329 | 92.31 | 67.161 | 78.847 |
| iq | ignd_5m_ua | 1681.1 | 1734.4 | 1648.4 | 1750.4 | 1691.1 | 1704.7 | 1660.2 | 1669.9 |
| psrr | psrr_10k_db | 43.217 | 40.549 | 42.519 | 42.971 | 45.536 | 43.728 | 42.364 | 41.386 |
| psrr | psrr_1m_db | 4.1162 | 2.0493 | 3.6405 | 3.977 | 6.0446 | 4.4598 | 3.5644 | 2.7649 |
| function | vout | 1.2001 / 1.1996 / 1.2001 / 1.2001 | 1.2001 / 1.1996 / 1.2001 / 1.2001 | 1.2001 / 1.1997 / 1.2001 / 1.2001 | 1.2002 / 1.1995 / 1.2002 / 1.2002 | 1.2001 / 1.1997 / 1.2001 / 1.2001 | 1.2002 / 1.1995 / 1.2002 / 1.2002 | 1.2001 / 1.1997 / 1.2001 / 1.2001 | 1.2002 / 1.1995 / 1.2002 / 1.2002 |
| loadstep | undershoot_mv | 121.46 | 125.07 | 119.27 | 117.84 | 95.005 | 127.51 | 108.92 | 147.61 |
| loadstep | overshoot_mv | 55.528 | 45.556 | 42.483 | 63.574 | 50.623 | 67.749 | 40.794 | 61.086 |
| loadstep | release_peak_v | 1.2552 | 1.2452 | 1.2422 | 1.263 | 1.2503 | 1.2673 | 1.2405 | 1.2606 |
