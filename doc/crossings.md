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

- It copies the five block testbenches of benches/blocks (bias, enable, error_amp, soft_start, current_limit) into build/crossings/ without their `.temp` line, because signoff sets the temperature itself and refuses a deck that sets its own. The copies sit two levels below the root, so their `../../cells` includes still resolve.
- It runs `signoff sim benches/crossings.toml BENCHES -j JOBS --corner CROSSINGS --out build/crossings/runs` with OMP_NUM_THREADS=1. Every run has its own folder, build/crossings/runs/spec/BENCH/CROSSING, one ngspice thread and seed 1.
- It writes build/crossings/table.md with every `name = number` line of each block run's ngspice log and the figures that scripts/measure.py prints for each system run, then a list of the runs that failed. It exits with 1 when any run failed or printed nothing.

benches/crossings.toml is a configuration of kind models that defines the crossings as corners, with no rows and no included limits. It lives outside signoff/, so the CI run of every configuration in signoff/ does not see it.

The system testbenches are startup (bias_startup), iq (ground_current, and ignd_5m_ua at 5 mA), psrr (psrr_10k, psrr_1m), function (function) and loadstep (load_undershoot, and release_peak_v for the release_peak row). The wake, dip, loop, dc, shutdown and stress benches were not run at the crossings, and neither were mismatch samples. Every run is on the schematic.

## Results

The figures below come from one run of `make crossings JOBS=4` on the cells of the drive chain's second version with the current limit, all on the schematic. All 80 runs (ten testbenches at eight crossings) finished and printed their figures, and none failed. The script prints the figures only, and the comparisons with the limits below were read from the table.

Rows met at every crossing:

- function, 1.1997 to 1.2002 V.
- psrr_10k, at least 41.38 dB (ss_cold_low).
- release_peak (project row), at most 1.268 V (ss_bcs_hot).
- load_undershoot, at most 81.4 mV (ff_wcs_hot).
- bias_startup, at most 0.158 us (ss_cold_low, after EN).
- ground_current_full_load (project row, at most 800 uA), 614 to 714 uA (ff_hot_low).
- current_limit (project row, at least 7.5 mA), 8.80 mA at worst (ff_wcs_hot), and short_current (project row, at most 15 mA), 13.85 mA at worst (ss_bcs_cold), both from the current limit's block testbench with its own ideal bias.

Rows that miss at a crossing:

- The stretch row psrr_1m (at least 20 dB) misses everywhere, with 2.8 to 6.1 dB.
- ground_current is held at tt alone, where it reads 70.6 uA against 80 uA. At ff_hot_low and ss_bcs_hot it reads 85.8 and 84.3 uA, because the bias current and the standing currents rise with temperature at fast transistors or bcs resistors. The specification gives this row at typical only, so nothing is listed.

No block stops working at a crossing:

- The bias core settles between 0.70 uA (ss_cold_low) and 1.35 uA (ss_bcs_hot) and reaches 90 % of it at most 152 ns after ENI.
- The enable trip points lie between 0.557 V (falling, ff_hot_low) and 0.810 V (rising, ss_cold_high), inside the 0.3 V and 1.0 V levels of the port, with 62 to 93 mV of hysteresis. The enable block draws up to 129 nA with EN high (ff_wcs_hot) and up to 1.99 nA with EN at 0.3 V.
- The soft-start ramp runs at 1.19 to 1.49 V/us and ends 0.45 to 0.54 us after the bias starts.
- The FVF buffer keeps its slope down to a VOUT of 0.80 V at worst (ss_cold_high). In the block testbench at 1 mA N1 sits lowest at ss_cold_low, at 0.63 V.
- The current limit's loop in the short has 90.7 to 95.4 deg of phase margin and 14.6 to 23.1 dB of gain margin, and the pass current settles within 0.27 to 0.70 us after the short. The pass current peaks at 30 to 61 mA for the first tenths of a microsecond, before the loop acts (60.5 mA at ss_cold_low).

Times named t_on_low, t_eni and the like are absolute times in seconds, as ngspice prints them, and currents without a unit in their name are in amperes.

## Figures

Every figure printed by the run above, from build/crossings/table.md. A name printed more than once in a run has its values in the order printed (startup: after EN, then after the VIN ramp; function: its four checkpoints).

| Bench | Figure | tt | ss_cold_low | ss_cold_high | ff_hot_low | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|---|---|
| bias | iamp | 1.0004e-06 | 7.0041e-07 | 7.2428e-07 | 1.3301e-06 | 9.3153e-07 | 1.3471e-06 | 7.1919e-07 | 1.0441e-06 |
| bias | iss | 1.0004e-06 | 7.0041e-07 | 7.2428e-07 | 1.3301e-06 | 9.3153e-07 | 1.3471e-06 | 7.1919e-07 | 1.0441e-06 |
| bias | ilim | 1.0004e-06 | 7.0041e-07 | 7.2428e-07 | 1.3301e-06 | 9.3153e-07 | 1.3471e-06 | 7.1919e-07 | 1.0441e-06 |
| bias | iamp_ramp | 1.0004e-06 | 7.0041e-07 | 7.2428e-07 | 1.3301e-06 | 9.3153e-07 | 1.3471e-06 | 7.1919e-07 | 1.0441e-06 |
| bias | vsupply | 1.8 | 1.62 | 1.98 | 1.62 | 1.8 | 1.8 | 1.8 | 1.8 |
| bias | t_eni | 2.0109e-06 | 2.0112e-06 | 2.0112e-06 | 2.0104e-06 | 2.0112e-06 | 2.0116e-06 | 2.01e-06 | 2.0104e-06 |
| bias | t90_enable | 2.0194e-06 | 2.1637e-06 | 2.0175e-06 | 2.0223e-06 | 2.0303e-06 | 2.0254e-06 | 2.0156e-06 | 2.0174e-06 |
| bias | t90_ramp | 6.95e-06 | 9.121e-06 | 7.5973e-06 | 6.1704e-06 | 8.2663e-06 | 6.5614e-06 | 7.4307e-06 | 5.64e-06 |
| bias | vin_at_90 | 1.251 / 1.251 | 1.4776 / 1.4776 | 1.5043 / 1.5043 | 0.9996 / 0.9996 | 1.4879 / 1.4879 | 1.1811 / 1.1811 | 1.3375 / 1.3375 | 1.0152 / 1.0152 |
| bias | icell | 2.7221e-06 | 1.8842e-06 | 2.0934e-06 | 3.4924e-06 | 2.5342e-06 | 3.5441e-06 | 2.0866e-06 | 2.8686e-06 |
| bias | ipeak | 1.8295e-06 | 7.0041e-07 | 1.772e-06 | 1.8524e-06 | 1.0107e-06 | 1.8906e-06 | 1.7847e-06 | 2.6943e-06 |
| bias | ioff | 4.4027e-11 | 3.6235e-11 | 3.6403e-11 | 1.2606e-10 | 3.6288e-11 | 6.4271e-11 | 3.3822e-11 | 1.2844e-10 |
| bias | ibamp_ua | 1.0004 | 0.70041 | 0.72428 | 1.3301 | 0.93153 | 1.3471 | 0.71919 | 1.0441 |
| bias | ibss_ua | 1.0004 | 0.70041 | 0.72428 | 1.3301 | 0.93153 | 1.3471 | 0.71919 | 1.0441 |
| bias | iblim_ua | 1.0004 | 0.70041 | 0.72428 | 1.3301 | 0.93153 | 1.3471 | 0.71919 | 1.0441 |
| bias | ibamp_ramp_ua | 1.0004 | 0.70041 | 0.72428 | 1.3301 | 0.93153 | 1.3471 | 0.71919 | 1.0441 |
| bias | ipeak_ua | 1.8295 | 0.70041 | 1.772 | 1.8524 | 1.0107 | 1.8906 | 1.7847 | 2.6942 |
| bias | icell_ua | 2.7221 | 1.8842 | 2.0934 | 3.4924 | 2.5342 | 3.5441 | 2.0866 | 2.8686 |
| bias | ioff_na | 0.044027 | 0.036235 | 0.036403 | 0.12606 | 0.036288 | 0.064271 | 0.033822 | 0.12844 |
| bias | t_bias_enable_us | 0.008571 | 0.15249 | 0.006301 | 0.011877 | 0.019107 | 0.013813 | 0.005575 | 0.007003 |
| bias | t_bias_ramp_us | -3.05 | -0.87899 | -2.4027 | -3.8296 | -1.7337 | -3.4386 | -2.5693 | -4.36 |
| enable | vsupply | 1.8 | 1.62 | 1.98 | 1.62 | 1.8 | 1.8 | 1.8 | 1.8 |
| enable | t_on_low | 2.0109e-06 | 2.0117e-06 | 2.0115e-06 | 2.0102e-06 | 2.0115e-06 | 2.0119e-06 | 2.0098e-06 | 2.0102e-06 |
| enable | t_off_low | 4.0121e-06 | 4.0154e-06 | 4.0102e-06 | 4.0141e-06 | 4.0123e-06 | 4.0136e-06 | 4.0107e-06 | 4.0123e-06 |
| enable | t_on_full | 5.0068e-06 | 5.0079e-06 | 5.0063e-06 | 5.0071e-06 | 5.007e-06 | 5.0076e-06 | 5.0059e-06 | 5.0065e-06 |
| enable | t_off_full | 6.012e-06 | 6.0131e-06 | 6.0111e-06 | 6.0128e-06 | 6.0119e-06 | 6.0131e-06 | 6.0109e-06 | 6.012e-06 |
| enable | tb_on_low | 2.011e-06 | 2.0117e-06 | 2.0115e-06 | 2.0103e-06 | 2.0115e-06 | 2.0121e-06 | 2.0098e-06 | 2.0103e-06 |
| enable | tb_off_low | 4.0125e-06 | 4.016e-06 | 4.0105e-06 | 4.0145e-06 | 4.0127e-06 | 4.0141e-06 | 4.011e-06 | 4.0126e-06 |
| enable | eni_low | 2.8816e-10 / 2.8816e-10 | 1.1807e-12 / 1.1807e-12 | 1.1343e-12 / 1.1343e-12 | 7.6864e-08 / 7.6864e-08 | 1.1457e-12 / 1.1457e-12 | 8.9113e-09 / 8.9113e-09 | 2.2096e-11 / 2.2096e-11 | 6.9788e-08 / 6.9788e-08 |
| enable | enb_high | 1.8 / 1.8 | 1.62 / 1.62 | 1.98 / 1.98 | 1.62 / 1.62 | 1.8 / 1.8 | 1.8 / 1.8 | 1.8 / 1.8 | 1.8 / 1.8 |
| enable | eni_high | 1.8 / 1.8 | 1.62 / 1.62 | 1.98 / 1.98 | 1.62 / 1.62 | 1.8 / 1.8 | 1.8 / 1.8 | 1.8 / 1.8 | 1.8 / 1.8 |
| enable | enb_low | 2.8829e-10 / 2.8829e-10 | 1.2089e-12 / 1.2089e-12 | 1.5755e-13 / 1.5755e-13 | 7.6864e-08 / 7.6864e-08 | 1.2253e-12 / 1.2253e-12 | 8.9115e-09 / 8.9115e-09 | 2.2209e-11 / 2.2209e-11 | 6.9788e-08 / 6.9788e-08 |
| enable | t_up | 3.4778e-06 | 3.7182e-06 | 4.0646e-06 | 2.8301e-06 | 3.8856e-06 | 3.4722e-06 | 3.4172e-06 | 3.0556e-06 |
| enable | t_down | 8.9969e-06 | 8.9053e-06 | 8.4051e-06 | 9.6231e-06 | 8.6272e-06 | 9.0438e-06 | 8.9969e-06 | 9.3876e-06 |
| enable | vt_up | 0.72159 / 0.72159 | 0.75765 / 0.75765 | 0.80956 / 0.80956 | 0.62446 / 0.62446 | 0.78273 / 0.78273 | 0.72077 / 0.72077 | 0.71248 / 0.71248 | 0.65827 / 0.65827 |
| enable | vt_down | 0.65047 / 0.65047 | 0.6642 / 0.6642 | 0.73925 / 0.73925 | 0.55655 / 0.55655 | 0.70592 / 0.70592 | 0.64343 / 0.64343 | 0.65047 / 0.65047 | 0.59186 / 0.59186 |
| enable | iq_low | 4.6065e-11 | 6.2499e-12 | 7.621e-12 | 1.9341e-09 | 6.9293e-12 | 2.3191e-10 | 9.5108e-12 | 1.9873e-09 |
| enable | iq_high | 5.935e-08 | 8.6025e-11 | 1.2574e-07 | 2.8179e-08 | 1.2848e-08 | 5.8249e-08 | 6.4002e-08 | 1.2932e-07 |
| enable | hysteresis_mv | 71.112 | 93.451 | 70.311 | 67.917 | 76.812 | 77.336 | 62.003 | 66.415 |
| enable | t_eni_rise_ns | 10.925 | 11.692 | 11.452 | 10.169 | 11.481 | 11.949 | 9.752 | 10.2 |
| enable | t_eni_fall_ns | 12.144 | 15.438 | 10.185 | 14.085 | 12.263 | 13.617 | 10.715 | 12.288 |
| enable | t_enb_fall_ns | 11.019 | 11.687 | 11.523 | 10.322 | 11.525 | 12.12 | 9.802 | 10.343 |
| enable | t_enb_rise_ns | 12.527 | 16.026 | 10.526 | 14.486 | 12.7 | 14.058 | 11.024 | 12.622 |
| enable | t_eni_rise_full_ns | 6.776 | 7.855 | 6.337 | 7.076 | 6.961 | 7.645 | 5.855 | 6.464 |
| enable | t_eni_fall_full_ns | 11.962 | 13.093 | 11.133 | 12.791 | 11.93 | 13.083 | 10.885 | 12.001 |
| enable | iq_en_high_na | 59.35 | 0.086025 | 125.74 | 28.179 | 12.848 | 58.249 | 64.002 | 129.32 |
| enable | iq_en_low_na | 0.046065 | 0.0062499 | 0.007621 | 1.9341 | 0.0069293 | 0.23191 | 0.0095108 | 1.9873 |
| error_amp | vout_fvf_low | 0.70247 | 0.78067 | 0.8005 | 0.60658 | 0.79113 | 0.70538 | 0.70084 | 0.61516 |
| error_amp | x_at_nominal | 0.40212 | 0.33648 | 0.33065 | 0.48191 | 0.33 | 0.40683 | 0.40993 | 0.47504 |
| error_amp | y_at_nominal | 1.6121 | 1.523 | 1.6029 | 1.5 | 1.6122 | 1.6875 | 1.4085 | 1.5918 |
| error_amp | slope_at_nominal | 0.7553 | 0.74652 | 0.76353 | 0.75937 | 0.75533 | 0.72725 | 0.77933 | 0.75895 |
| error_amp | v(vout) | 1.1999 | 1.1999 | 1.2 | 1.1999 | 1.2 | 1.1999 | 1.2 | 1.1999 |
| error_amp | v(n1) | 0.92306 | 0.63358 | 1.0051 | 0.84266 | 0.81948 | 0.91433 | 0.93655 | 1.029 |
| error_amp | v(gate) | 1.0338 | 0.73497 | 1.0976 | 0.97085 | 0.91627 | 1.0205 | 1.0509 | 1.1529 |
| error_amp | v(xamp.x) | 0.40208 | 0.33646 | 0.33062 | 0.48185 | 0.32997 | 0.40678 | 0.40989 | 0.47497 |
| error_amp | v(xamp.y) | 1.6122 | 1.523 | 1.6029 | 1.5 | 1.6124 | 1.6875 | 1.4085 | 1.5919 |
| error_amp | v(xamp.tail) | 0.97609 | 1.06 | 1.0601 | 0.88471 | 1.06 | 0.98185 | 0.96548 | 0.88477 |
| error_amp | v(xamp.ff) | 0.19781 | 0.18388 | 0.18659 | 0.21088 | 0.1853 | 0.21874 | 0.1797 | 0.2121 |
| error_amp | v(xamp.fr) | 0.19737 | 0.1833 | 0.18619 | 0.2104 | 0.18482 | 0.21825 | 0.17932 | 0.21169 |
| soft_start | t_start | 3.5281e-07 | 3.5021e-07 | 3.4944e-07 | 3.5272e-07 | 3.4814e-07 | 3.5601e-07 | 3.4845e-07 | 3.5422e-07 |
| soft_start | t_low | 4.2005e-07 | 4.2581e-07 | 4.229e-07 | 4.138e-07 | 4.0946e-07 | 4.1724e-07 | 4.2163e-07 | 4.2743e-07 |
| soft_start | t_high | 7.1671e-07 | 7.6075e-07 | 7.4828e-07 | 6.8149e-07 | 6.8031e-07 | 6.8573e-07 | 7.4573e-07 | 7.5e-07 |
| soft_start | t_end | 7.9088e-07 | 8.4452e-07 | 8.2964e-07 | 7.484e-07 | 7.4803e-07 | 7.5283e-07 | 8.2678e-07 | 8.3064e-07 |
| soft_start | v_bias_on | -0.0014045 | -0.0011123 | -0.0012649 | -0.0015052 | -0.0013396 | -0.0015823 | -0.0012005 | -0.0014131 |
| soft_start | v_enabled | 1.0368 | 1.1068 | 1.1085 | 0.95467 | 1.1077 | 1.0549 | 1.0119 | 0.95547 |
| soft_start | i_enabled | -2.0344e-06 | -1.9775e-06 | -2.0354e-06 | -2.0348e-06 | -2.0083e-06 | -2.0288e-06 | -2.0434e-06 | -2.0556e-06 |
| soft_start | i_bias | 1.0174e-06 | 9.9045e-07 | 1.0179e-06 | 1.0176e-06 | 1.005e-06 | 1.0147e-06 | 1.0218e-06 | 1.0273e-06 |
| soft_start | i_off_start | -2.9852e-12 | -2.4495e-12 | -3.0592e-12 | -1.1581e-11 | -2.7541e-12 | -4.8785e-12 | -2.8345e-12 | -1.2313e-11 |
| soft_start | i_off_end | -5.4876e-10 | -3.9833e-10 | -4.0294e-10 | -7.0362e-10 | -4.0061e-10 | -6.9217e-10 | -4.0707e-10 | -7.0612e-10 |
| soft_start | t_empty | 3.2283e-06 | 3.2306e-06 | 3.2265e-06 | 3.2297e-06 | 3.2263e-06 | 3.2311e-06 | 3.2253e-06 | 3.2299e-06 |
| soft_start | ramp_rate_v_per_us | 1.3484 | 1.1943 | 1.2294 | 1.4943 | 1.4768 | 1.4898 | 1.2342 | 1.2401 |
| soft_start | t_ramp_from_bias_us | 0.49088 | 0.54452 | 0.52964 | 0.4484 | 0.44803 | 0.45283 | 0.52678 | 0.53064 |
| soft_start | t_ramp_from_enb_us | 0.59088 | 0.64452 | 0.62964 | 0.54841 | 0.54803 | 0.55283 | 0.62678 | 0.63064 |
| soft_start | ramp_delay_ns | 52.812 | 50.209 | 49.444 | 52.724 | 48.139 | 56.006 | 48.453 | 54.22 |
| soft_start | ramp_at_bias_on_mv | -1.4045 | -1.1123 | -1.2649 | -1.5052 | -1.3396 | -1.5823 | -1.2005 | -1.4131 |
| soft_start | ramp_enabled_v | 1.0368 | 1.1068 | 1.1085 | 0.95467 | 1.1077 | 1.0549 | 1.0119 | 0.95547 |
| soft_start | i_extra_ua | 1.017 | 0.98707 | 1.0175 | 1.0172 | 1.0033 | 1.0141 | 1.0216 | 1.0283 |
| soft_start | i_shutdown_na | 0.0029852 | 0.0024495 | 0.0030592 | 0.011581 | 0.0027541 | 0.0048785 | 0.0028345 | 0.012313 |
| soft_start | i_after_disable_na | 0.54876 | 0.39833 | 0.40294 | 0.70362 | 0.40061 | 0.69217 | 0.40707 | 0.70612 |
| soft_start | t_discharge_ns | 28.257 | 30.604 | 26.502 | 29.655 | 26.287 | 31.101 | 25.319 | 29.941 |
| current_limit | ilim_vin_ua | 1.4239 | 1.415 | 1.4162 | 1.4321 | 1.4203 | 1.4134 | 1.4406 | 1.427 |
| current_limit | ilim_vout_ua | 0.069172 | 0.062163 | 0.062289 | 0.073914 | 0.062231 | 0.071579 | 0.065021 | 0.073974 |
| current_limit | sense_light | 0.0033784 | 0.0033323 | 0.0033476 | 0.0033211 | 0.0028332 | 0.0030185 | 0.0038054 | 0.0039198 |
| current_limit | vout_start | 1.1997 | 1.1998 | 1.1998 | 1.1995 | 1.1998 | 1.1995 | 1.1998 | 1.1993 |
| current_limit | knee | 0.010299 | 0.010153 | 0.0099329 | 0.01088 | 0.012249 | 0.010887 | 0.0098146 | 0.0087967 |
| current_limit | r_knee | 110.67 | 112.26 | 114.75 | 104.74 | 93.058 | 104.67 | 116.14 | 129.51 |
| current_limit | knee_ma | 10.299 | 10.153 | 9.9329 | 10.88 | 12.249 | 10.887 | 9.8146 | 8.7967 |
| current_limit | short_ma | 11.895 | 11.549 | 11.179 | 12.935 | 13.851 | 13.073 | 11.023 | 10.436 |
| current_limit | sense_short | 0.60863 | 0.63121 | 0.62276 | 0.60141 | 0.62667 | 0.59789 | 0.62726 | 0.59946 |
| current_limit | n1_short | 0.49688 | 0.20934 | 0.64938 | 0.28414 | 0.38034 | 0.32054 | 0.60313 | 0.61593 |
| current_limit | loop_short_db | 61.012 / 61.012 | 35.84 / 35.84 | 62.938 / 62.938 | 41.547 / 41.547 | 57.617 / 57.617 | 45.702 / 45.702 | 62.446 / 62.446 | 61.583 / 61.583 |
| current_limit | crossover_short | 4.9515e+06 | 1.7832e+06 | 5.2273e+06 | 1.9125e+06 | 3.5782e+06 | 1.8553e+06 | 5.1786e+06 | 5.1857e+06 |
| current_limit | phase_short | -88.176 | -84.567 | -86.865 | -87.666 | -89.256 | -87.559 | -87.316 | -87.129 |
| current_limit | inversion_short | 3.4848e+07 | 4.1299e+07 | 4.384e+07 | 2.9161e+07 | 4.3681e+07 | 2.7871e+07 | 4.6001e+07 | 3.0575e+07 |
| current_limit | pm_short_deg | 91.824 | 95.433 | 93.135 | 92.334 | 90.744 | 92.441 | 92.684 | 92.871 |
| current_limit | gm_short_db | 15.795 | 23.05 | 16.073 | 22.028 | 19.696 | 22.25 | 16.415 | 14.648 |
| current_limit | crossover_short_mhz | 4.9515 | 1.7832 | 5.2273 | 1.9125 | 3.5782 | 1.8553 | 5.1786 | 5.1857 |
| current_limit | loop_knee_db | -2.5343 / -2.5343 | -0.034233 / -0.034233 | -2.2674 / -2.2674 | -1.1397 / -1.1397 | -1.5276 / -1.5276 | -3.7747 / -3.7747 | -1.6063 / -1.6063 | -3.879 / -3.879 |
| current_limit | pass_final | 0.011894 | 0.011549 | 0.011179 | 0.012935 | 0.013851 | 0.013074 | 0.011023 | 0.010436 |
| current_limit | pass_peak | 0.031376 | 0.060536 | 0.029851 | 0.034924 | 0.054375 | 0.053444 | 0.030123 | 0.031182 |
| current_limit | pass_peak_ma | 31.376 | 60.536 | 29.851 | 34.924 | 54.375 | 53.444 | 30.123 | 31.182 |
| current_limit | pass_final_ma | 11.894 | 11.549 | 11.179 | 12.935 | 13.851 | 13.074 | 11.023 | 10.436 |
| current_limit | t_settle_us | 0.42189 | 0.53082 | 0.45836 | 0.40819 | 0.6762 | 0.35838 | 0.69504 | 0.26579 |
| startup | t_bias_us | 0.013417 / 0 | 0.15807 / 0.12008 | 0.012051 / 0 | 0.014925 / 0 | 0.026065 / 0 | 0.018813 / 0 | 0.0096681 / 0 | 0.01143 / 0 |
| iq | ignd_ua | 70.615 | 57.931 | 57.83 | 85.759 | 69.234 | 84.303 | 59.889 | 71.285 |
| iq | ignd_5m_ua | 653.57 | 626.67 | 613.58 | 713.75 | 646.38 | 681.5 | 640.42 | 658.86 |
| psrr | psrr_10k_db | 43.462 | 41.384 | 42.344 | 44.801 | 45.52 | 45.388 | 42.109 | 42.034 |
| psrr | psrr_1m_db | 4.2596 | 2.7601 | 3.4749 | 5.0106 | 6.1112 | 5.4217 | 3.3598 | 2.9148 |
| function | vout | 1.2001 / 1.1998 / 1.2001 / 1.2001 | 1.2 / 1.1998 / 1.2 / 1.2 | 1.2001 / 1.1998 / 1.2001 / 1.2001 | 1.2002 / 1.1997 / 1.2002 / 1.2002 | 1.2001 / 1.1998 / 1.2001 / 1.2001 | 1.2001 / 1.1997 / 1.2001 / 1.2001 | 1.2001 / 1.1998 / 1.2001 / 1.2001 | 1.2001 / 1.1997 / 1.2001 / 1.2001 |
| loadstep | undershoot_mv | 66.752 | 62.005 | 59.296 | 71.926 | 51.303 | 77.667 | 56.88 | 81.365 |
| loadstep | overshoot_mv | 61.77 | 42.643 | 54.396 | 64.866 | 45.357 | 67.956 | 54.351 | 57.756 |
| loadstep | release_peak_v | 1.2615 | 1.2424 | 1.2542 | 1.2645 | 1.2452 | 1.2677 | 1.2542 | 1.2574 |
