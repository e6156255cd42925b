# Bostrel

Bostrel is a capacitor-less low-dropout regulator hard macro for IHP SG13G2. It takes 1.62 to 1.98 V, delivers 1.20 V for 50 uA to 5 mA with only 50 pF on chip, wakes from enable in under 2 us and draws a few nA in shutdown. It is meant for the 1.2 V analog domain of a duty-cycled sensor chip that sleeps between readouts.

The error amplifier is a PMOS-input folded cascode followed by a common-source PMOS whose current an NMOS mirror delivers to the gate of an sg13_hv pass device. A small cap_cmim capacitor Cc is fed from VOUT through a flipped-voltage-follower (FVF) buffer into the first-stage output N1, with no nulling resistor. The buffer removes the right-half-plane zero, and because Cc touches neither the pass gate nor the output, the pass-gate pole stays high. The pass device mirrors two gate diodes, the second capped near 90 uA, so the mirror ratio rises from 3.2 at light load to near 14 at full load and the drive chain spends about 0.65 mA at 5 mA. Standing currents into the pass gate and out of the mirror input keep the drive chain fast at light load. A current limit senses the pass current in a small replica of the pass device and pulls N1 towards VIN above about 10 mA, so a 1 Ohm short carries about 12 mA, and it also stops N1 where the drive chain saturates, so the amplifier never winds up behind it. A supply feedforward copies Cc's charging current from VIN into N1, so supply edges and ripple no longer need an input error. A self-biased beta-multiplier feeds every block, and a soft-start ramp charged by the bias current enters the amplifier beside the reference. An under-voltage lockout holds the soft start empty and the pass gate at VIN below about 1.50 V, or while its bias is not running, and releases above about 1.55 V, so the return from a brown-out or a supply ramp is an ordinary wake. A small overshoot boost helps N1 up when FB rises about 20 mV above VREF. The note Brown-out, shorts and release describes the lockout, the clamp, the feedforward and the boost.

```
 EN ─▶ enable ─ENI/ENB─▶ bias ─IBUV──▶ lockout ◀─ VIN, VREF
                          │                │ RUN/RUNB
                          ├─IBSS──▶ soft_start ◀─ RUNB (emptied while locked)
                          │                │ RAMP
                          ├─IBAMP─▶ error_amp ◀─ VREF, FB, FBC = VOUT, RUN (N1 hold, wake boost)
                          │                │ GATE          ▲ N1
                          │                ▼               │
                          │          pass_device ◀─ RUN (gate at VIN while locked)
                          │                │
                          │                ├──▶ VOUT ── 50 pF, divider ──▶ FB
                          │                │
                          ├─IBLIM─▶ current_limit ─▶ N1 (limit and saturation clamp, replica on GATE and VOUT)
                          └─IBFF──▶ supply_feedforward ─▶ N1 (copy of Cc's current from VIN)
```

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V | input supply of every block |
| VSS | ground | 0 V | substrate and return |
| EN | input | low at most 0.3 V, high from 1.0 V to VIN | enable |
| VREF | input | 0.6 V | reference, seen only by gates; must be driven at DC through 10 kOhm or less |
| VOUT | output | 1.20 V, 50 uA to 5 mA | regulated output, 50 pF of cap_cmim on chip |

## Results

Every figure below comes from `signoff run signoff/ldo.toml` as `.ci/run` calls it. The error amplifier, with Cc and the FVF buffer, is the extracted layout (C only) of `layout/error_amp.tcl`. The other blocks are on the schematic, with junction areas and the estimated wire loads of the nets between blocks. signoff labels such rows 'on the schematic' because not every block is drawn. The vout_accuracy and release_peak rows use 30 fixed-seed mismatch samples at each corner, vout_accuracy at every combination of supply, temperature and load. The two model rows compare the Verilog-A model, fitted at each corner, with the same transistors.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical, VOUT at each settled checkpoint | 1.164 to 1.236 V | 1.1987 to 1.1991 | | | met |
| function | 1.164 to 1.236 V | 1.1987 to 1.1991 | 1.1987 to 1.1990 | 1.1988 to 1.1993 | met |
| vout_accuracy, mean and 3 sigma over line, load and temperature | 1.164 to 1.236 V | 1.1860 to 1.2122 | 1.1859 to 1.2120 | 1.1861 to 1.2123 | met |
| wake_time, 1 mA, from a settled shutdown | at most 2 us | 0.94 | 1.70 | 0.64 | met |
| wake_peak, after EN from a settled shutdown and after a VIN ramp | at most 1.32 V | 1.199 | 1.199 | 1.201 | met |
| load_undershoot, 50 uA to 5 mA in 1 us | at most 250 mV | 69 | 64 | 70 | met |
| phase_margin, worst of 12 loads and 2 breaks, with the loop bench's sink (1:10, 100/1 um) | at least 45 deg | 54.5 | 58.1 | 49.4 | met |
| ground_current, 50 uA load | at most 80 uA | 74.6 | | | met |
| shutdown_current, 85 C and 1.98 V | at most 200 nA | 6.4 | 2.5 | 13.5 | met |
| psrr_10k, 5 mA | at least 40 dB | 59.5 | 55.4 | 62.2 | met |
| psrr_1m, 5 mA (stretch) | at least 20 dB | 7.3 | 4.9 | 10.1 | missed, gates nothing |
| lv_stress, 1.98 V | at most 1.32 V | 1.038 | 1.150 | 0.979 | met |
| bias_startup, after EN and after a VIN ramp | at most 1 us | 0.014 | 0.175 | 0.011 | met |
| model_undershoot, load-step undershoot of the model against the transistors | at most 20 % | 14.6 | 7.4 | 15.6 | met |
| lockout_falling (project row, 30 samples) | 1.48 to 1.52 V | 1.4875 to 1.5135 | 1.4835 to 1.5095 | 1.4915 to 1.5175 | met |
| lockout_rising (project row, 30 samples) | at most 1.60 V | 1.562 | 1.559 | 1.565 | met |
| lockout_hysteresis (project row) | at least 30 mV | 47 | 47 | 47 | met |
| lockout_release (project row, after the bias at 1.62 V, 30 samples) | at most 0.1 us | | 0.057 | | met |
| lockout_hold (project row, RUN below 1.4 V of VIN) | at most 0.1 V | 0.034 | 0.046 | 0.020 | met |
| lockout_current (project row, 30 samples) | at most 3 uA | 2.07 | 1.62 | 2.60 | met |
| ground_current_full_load (project row, 5 mA load) | at most 800 uA | 664 | 636 | 707 | met |
| gain_margin (project row, worst of 12 loads and 2 breaks) | at least 10 dB | 12.7 | 12.9 | 12.3 | met |
| gain_margin_release_path (project row, 50 uA, overshoot boost held on) | at least 10 dB | 15.0 | 17.9 | 12.8 | met |
| current_limit (project row, load at which VOUT falls 5 %) | at least 7.5 mA | 10.60 | 9.79 | 10.93 | met |
| short_current (project row, current into a 1 Ohm short) | at most 15 mA | 12.04 | 10.77 | 12.84 | met |
| release_peak (project row, highest VOUT after the 5 mA to 50 uA release in 1 us, worst of 30 samples) | at most 1.32 V | 1.274 | 1.279 | 1.263 | met |
| release_ripple (project row, from the first trough after the first release peak) | at most 10 mV | 0.0001 | 0.0000 | 0.0000 | met |
| wake_time_slow_cold_high_supply (project row, ss and -40 C at 1.98 V, from a settled shutdown) | at most 2 us | | 1.30 | | met |
| wake_time_full_load (project row, stretch, 5 mA load, from a settled shutdown) | at most 2 us | 1.07 | 1.90 | 0.74 | met from a settled shutdown, gates nothing |
| wake_supply_droop (project row, lowest VOUT after 98 % in a supply-ramp wake) | at least 1.164 V | 1.176 | 1.176 | 1.176 | met |
| dip_peak (project row, VIN dips to 1.1 V for 4 us with EN high, 1 mA) | at most 1.32 V | 1.199 | 1.199 | 1.199 | met |
| dip_shallow (project row, VIN dips to 1.52 V for 4 us with 1 us edges, 5 mA) | 1.164 to 1.32 V | 1.183 to 1.220 | 1.191 to 1.208 | 1.176 to 1.228 | met |
| short_recovery (project row, 10 us short at 1 mA removed over 1 us) | at most 1.32 V | 1.303 | 1.304 | 1.303 | met |
| short_recovery_at_once (project row, stretch, the same short removed at once) | at most 1.32 V | 1.297 | 1.318 | 1.288 | met, gates nothing |
| psrr_10k_slow_hot (project row, ss and 85 C at 1.62 V, 5 mA) | at least 40 dB | | 51.4 | | met |
| model_short_current (project row, current into a 1 Ohm short of the model against the transistors) | at most 10 % | 0.53 | 4.04 | 0.89 | met |

In the CI run of the lockout's change all 33 rows of `signoff/ldo.toml` were met and `signoff/error_amp.toml` ended SIGNOFF PASS. The rows on the lockout, the shallow dip, the short recovery, the supply-ramp droop, the release ripple and the loop with the overshoot boost held on are new with the lockout, the saturation clamp, the supply feedforward and the smaller boost. The loop rows now cover 12 loads, so the worst gain margin at ff_hot (12.3 dB, at 800 uA) lies at a load that the 7 loads of the earlier runs skipped. The ground current at 50 uA grew by 4 uA, for the lockout (1.9 uA) and the supply feedforward (1.75 uA), and the knee of the current limit at ss_cold fell from 10.41 to 9.79 mA, because the saturation clamp acts a little before the limit there (the note Saturation clamp replica ratio). Supply rejection at 10 kHz rose by 12 to 16 dB with the supply feedforward.

The drive chain's second version was designed to targets beyond the rows. Two are missed, and they stand in `signoff/pending` with the 500 uA goal at 5 mA and the model's goal of 10 % undershoot error:

| Design target | Target | tt | ss_cold | ff_hot | Margin at the worst corner |
|---|---|---|---|---|---|
| ground current at 50 uA (ground_current, limit 80 uA) | at most 70 uA | 74.6 | | | -4.6 uA, missed |
| supply rejection at 10 kHz (psrr_10k, limit 40 dB) | at least 42 dB | 59.5 | 55.4 | 62.2 | 13.4 dB at ss_cold, met |
| phase margin (phase_margin, limit 45 deg) | at least 50 deg | 54.5 | 58.1 | 49.4 | -0.6 deg at ff_hot, missed |
| ground current at 5 mA (ground_current_full_load, limit 800 uA) | at most 800 uA, goal 500 uA | 664 | 636 | 707 | 93 uA, met, goal missed |
| gain margin (gain_margin) | at least 10 dB | 12.7 | 12.9 | 12.3 | 2.3 dB at ff_hot, met |

The Bostrel LDO datasheet in `doc/` gives these figures with their sources, and adds the curves, the dropout, short-circuit and noise figures and the conditions of use.

The drawn error amplifier has 16,201 um2 of bounding box (`error_amp.area_um2` in `signoff run signoff/error_amp.toml`, which passes its DRC, LVS and own row). Its layout is in `doc/error_amp_layout.png`, made by `scripts/layout_png.py`. The block benches were also run once at eight crossings of process, passives, temperature and supply outside CI (`make crossings`), before the lockout, the saturation clamp and the supply feedforward were added, and the note Crossings gives every figure. The drive chain's second version, its figures against the first and the margins it spent are in the note Drive chain, second version.

Conditions of use and known limits:
- VREF must be driven. A high-impedance VREF is pulled up by the input pair after EN and VOUT runs towards VIN.
- An EN-low pulse of any length restarts the soft start, so VOUT falls and ramps again.
- Below about 1.50 V of VIN the lockout turns the regulator off, and above about 1.55 V it wakes it again through the soft start (lockout rows above). A dip that stays above the falling threshold, with VIN edges of 1 us or slower, is ridden through in regulation (dip_shallow). VIN edges of 0.1 us are not ridden through: VOUT leaves 1.164 to 1.32 V, also for a step from 1.98 to 1.62 V inside the supply range (runs outside CI, not kept).
- The wake figures start from a settled shutdown. Within milliseconds of the supply's rise, and longer at -40 C, the supply feedforward's node FS and other nodes that only leakage discharges still hold the charge of the rise, so the wake is slower (into 5 mA it takes more than 2 us at ss_cold) and VOUT sits up to about 16 mV low for 1 to 3 us after it (runs outside CI, not kept).
- The loop figures hold with the loop bench's sink, an sg13_hv NMOS mirror of 1:10 with 100/1 um, whose gate-drain coupling damps the loop. With an ideal current sink the phase margin falls below 45 deg at ff with bcs passives, -40 C and 1.98 V near 2 mA (runs outside CI, not kept). A cascoded current-source load comes close to an ideal sink.
- Load edges must be 1 us or slower. With 100 ns edges at tt the 5 mA step pulls VOUT down by 0.94 V and the release peaks at 1.41 V, and at ss with 85 C and 1.62 V by 1.04 V and at 1.54 V (`signoff sim benches/datasheet.toml loadstep_fast --corner tt` and `--corner ss_cold --at temp=85`, extracted amplifier, outside CI). The 50 pF cannot carry the step until the loop responds.
- A 1 Ohm short on VOUT draws about a tenth more from VIN than short_current above (the short bench prints it as ishort_ma). The pass current peaks at 30 to 61 mA for a few tenths of a microsecond before the limit acts (the note Crossings, run before the saturation clamp). Self-heating of the pass device is not modelled.
- The ground current at 50 uA was 84 to 86 uA at fast or bcs crossings at 85 C (the note Crossings), before the lockout and the supply feedforward added about 4 uA. The specification holds it at typical only.

Planted faults are patches in `tests/faults/` that `signoff run` applies to a copy of the project. Each must turn a passing check into a failing one:

| Patch | Slip | Caught by | Figure on a patched copy |
|---|---|---|---|
| `swapped_input_gates.patch` | two input gates of the drawn pair swapped in `layout/error_amp.tcl` | LVS in `signoff/error_amp.toml` | |
| `pass_device_half_width.patch` | the pass device entered at half its size, so its mirror ratio halves | ground_current at tt | 84.9 uA against 80 uA |
| the same patch | the model bench follows the slip | `make model-check`, the fitted mirror ratio at 5 mA against the design's 11 | 5.92 against 10.98 |
| `ramp_capacitor_size.patch` | the soft-start capacitor typed with twice its side | wake_time at ss_cold | 2.91 us against 2 us |
| `lockout_hysteresis_switch.patch` | the lockout's hysteresis switch xhs left out | lockout_hysteresis | 0 mV against 30 mV at every corner |

The figures on patched copies come from `signoff sim signoff/ldo.toml iq --corner tt`, `make model-check`, `signoff sim signoff/ldo.toml wake --corner ss_cold` and `signoff sim signoff/ldo.toml lockout --corner tt,ss_cold,ff_hot` in a copy with the patch applied, outside CI.

Open items, each with its reason, are in `signoff/pending`, which CI prints. Design notes and failures met along the way are in `doc/`, and the design review with its cases and the runs that cover them is in the Design review.

## Tools

The project needs ngspice 45, Magic, OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, pytest and KLayout's Python module (`klayout` from PyPI, which `.ci/run` installs), GNU make, and `signoff`, the sign-off command installed on the build machines. `signoff` judges every row against the locked limits in `signoff/ldo.limits.toml` and `signoff/error_amp.limits.toml`. `scripts/layout_png.py` also needs the module, and `scripts/datasheet_plots.py` needs matplotlib. CI runs neither. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

```
make demo       # the whole regulator waking, stepping its load and sleeping at tt, with its figures
make layout     # the error amplifier's GDS in build/layout from its Magic script
make model      # the Verilog-A model, compiled by OpenVAF into build/model/ldo.osdi
make model-check  # the model fitted at tt, with its mirror ratio at 5 mA held to the design's 11
make kit-rules  # LU.b and the wide-line spacing rules on the error amplifier's GDS, by scripts/kit_rules.py
make test       # unit tests of the scripts, make kit-rules, then signoff run on every configuration in signoff/
make model-records  # the duty-cycle record on the model fitted at tt, written into the datasheet in doc/
```

The model bench (`model` in `signoff/ldo.toml`) fits every parameter of `model/ldo.va` from block runs at the corner on the extracted amplifier and compares the model's load-step undershoot and the current it puts into a short with the transistors'. The note Behavioural model gives its equations, the fit and the agreement at each corner.

`make kit-rules` measures LU.b and the wide-line spacing rules (M1.e, M1.f, M2.e to M5.f and TM2.bR) on the flattened error amplifier with the project's own script rather than the kit's deck. It prints the violation count of each rule with the location of every violation, and it fails on any violation and on a file it cannot measure. With the GDS that `make layout` builds now, `make kit-rules` counts 0 for every rule and puts the farthest N+ Activ 10.8 um from a substrate tie. The amplifier has no TopMetal2, so TM2.bR finds nothing to measure.

`make sim BENCH=wake CORNER=ss_cold` runs one bench at one corner, and `make blocks` runs the block testbenches in `benches/blocks` at tt with plain ngspice. `make crossings` runs the block and short system testbenches at the crossings in `benches/crossings.toml`. `make datasheet-runs` makes every run behind the datasheet curves in `build/datasheet`, two simulations at a time, and `make datasheet-plots` draws them into `doc/datasheet`. `make budget` runs the output error budget outside CI (`benches/budget/budget.toml`, two simulations at a time, about 9 minutes), and `scripts/budget.py` prints its table, which the note Output voltage error budget gives with the run behind every figure. Two whole `.ci/run`s on fresh clones, with an empty HOME, of the change that names the load sink, the shutdown state and the supply edges behind the figures took 23.1 and 26.8 minutes of wall time on 8 cores and 148.9 and 174.4 minutes of CPU time (147.0 user plus 1.9 sys, and 172.3 plus 2.1), both ending in SIGNOFF PASS for both configurations: 1.8 to 1.9 minutes of unit tests, 18.5 to 22.0 minutes for the 33 rows of `signoff/ldo.toml` and 2.5 to 2.7 minutes for its four planted faults. Spread over 2 cores that CPU time would take at least 75 to 87 minutes; no run on 2 cores was made. An earlier clean-clone run of the same netlists, for the lockout's change, took 62.1 minutes and 393.2 CPU minutes; the cause of that difference was not examined.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each block, and the top level `ldo` (with `ldo_core`, which exposes the loop-break points) |
| benches/ | the system testbenches, plain ngspice decks, and `datasheet.toml`, the configuration of the datasheet benches that CI does not run |
| benches/blocks/ | block testbenches |
| benches/records/ | the duty-cycle record, run on the model |
| benches/budget/ | the error budget bench and its configuration, outside CI |
| layout/ | `error_amp.tcl`, the Magic script that draws the error amplifier from the kit's generators |
| model/ | `ldo.va`, the Verilog-A model of the regulator |
| scripts/ | `measure.py` (every figure but one, from the waveforms the decks write), `lv_stress.py`, `crossings.py`, `kit_rules.py`, `budget.py`, `model_bench.py`, `records.py`, `layout_png.py`, `datasheet_plots.py` and `nodesets.py` (the nodeset lists of the AC benches) |
| tests/ | unit tests of the scripts and the model, with their inputs in `tests/cases/`, and the planted layout and circuit faults in `tests/faults/` |
| signoff/ | the configurations of the regulator and of the drawn error amplifier, the locked limits (also those of the drawn leaf blocks and of the whole macro, which have no configuration yet) and the pending list |
| doc/ | the datasheet with its plots in `doc/datasheet/`, design notes, failure notes and the design review |
