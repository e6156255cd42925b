# Bostrel

Bostrel is a capacitor-less low-dropout regulator hard macro for IHP SG13G2. It takes 1.62 to 1.98 V, delivers 1.20 V for 50 uA to 5 mA with only 50 pF on chip, wakes from enable in under 2 us and draws a few nA in shutdown. It is meant for the 1.2 V analog domain of a duty-cycled sensor chip that sleeps between readouts.

The error amplifier is a PMOS-input folded cascode followed by a common-source PMOS whose current an NMOS mirror delivers to the gate of an sg13_hv pass device. A small cap_cmim capacitor Cc is fed from VOUT through a flipped-voltage-follower (FVF) buffer into the first-stage output N1, with no nulling resistor. The buffer removes the right-half-plane zero, and because Cc touches neither the pass gate nor the output, the pass-gate pole stays high. A self-biased beta-multiplier feeds every block, and a soft-start ramp charged by the bias current enters the amplifier beside the reference.

```
             VIN ──────────────┬──────────────────────────────┐
                               │                              │
  EN ──▶ enable ── ENI/ENB ──▶ bias ── IBAMP/IBSS ─┬────┐  pass_device
                                                   ▼    ▼     │ GATE
                                            soft_start  error_amp ──┘
  VREF ─────────────────────────── RAMP ───────▶│  ▲  ▲       │
                                  ─────────────▶┘  │  │       ├──▶ VOUT ── 50 pF
                                              FB ──┘  └─ FBC ─┤
                                               └──── divider ◀┘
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

Every figure below comes from `signoff run signoff/ldo.toml` on the schematic (transistors with junction areas and estimated wire loads, no layout yet), as `.ci/run` calls it. The mismatch row uses 30 fixed seeds at each corner and combination of supply, temperature and load. The model row and the drawn error amplifier do not exist yet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical, VOUT at each settled checkpoint | 1.164 to 1.236 V | 1.1996 to 1.2002 | | | met |
| function | 1.164 to 1.236 V | 1.1996 to 1.2002 | 1.1996 to 1.2001 | 1.1996 to 1.2003 | met |
| vout_accuracy, mean and 3 sigma over line, load and temperature | 1.164 to 1.236 V | 1.1848 to 1.2139 | 1.1833 to 1.2138 | 1.1850 to 1.2139 | met |
| wake_time, 1 mA | at most 2 us | 0.89 | 1.56 | 0.60 | met |
| wake_peak, after EN and after a VIN ramp | at most 1.32 V | 1.230 | 1.228 | 1.341 | missed at ff_hot, pending |
| load_undershoot, 50 uA to 5 mA in 1 us | at most 250 mV | 164 | 161 | 165 | met |
| phase_margin, worst of 7 loads and 2 breaks | at least 45 deg | 56.3 | 61.7 | 49.0 | met |
| ground_current, 50 uA load | at most 80 uA | 61.1 | | | met |
| shutdown_current, 85 C and 1.98 V | at most 200 nA | 3.6 | 1.7 | 9.8 | met |
| psrr_10k, 5 mA | at least 40 dB | 41.4 | 38.2 | 43.7 | missed at ss_cold, pending |
| psrr_1m, 5 mA (stretch) | at least 20 dB | 2.6 | 0.3 | 4.4 | missed, gates nothing |
| lv_stress, 1.98 V | at most 1.32 V | 1.038 | 1.092 | 0.978 | met |
| bias_startup, after EN and after a VIN ramp | at most 1 us | 0.013 | 0.153 | 0.010 | met |
| model_undershoot | at most 20 % | | | | not built, pending |
| wake_time_slow_cold_high_supply (project row, ss and -40 C at 1.98 V) | at most 2 us | | 1.17 | | met |
| dip_peak (project row, VIN dips to 1.1 V for 4 us with EN high, 1 mA) | at most 1.32 V | 1.664 | 1.575 | 1.631 | missed, pending |
| psrr_10k_slow_hot (project row, ss and 85 C at 1.62 V, 5 mA) | at least 40 dB | | 22.5 | | missed, pending |

The load release from 5 mA back to 50 uA is not a row. It overshoots by 142 mV at tt, 154 mV at ss_cold and 131 mV at ff_hot (loadstep bench, `overshoot_mv`, same run), so VOUT briefly reaches about 1.34 V. The stretch row psrr_1m is far from its 20 dB, because the loop gain has fallen to near unity at 1 MHz.

Conditions of use and known limits:
- VREF must be driven. A high-impedance VREF is pulled up by the input pair after EN and VOUT runs towards VIN.
- An EN-low pulse of any length restarts the soft start, so VOUT falls and ramps again. A 20 ns pulse took VOUT to 0.48 V at tt with 1 mA.
- A supply dip into dropout with EN high ends in an overshoot when VIN returns (1.66 V at tt for a dip to 1.1 V, dip bench), which is listed in `signoff/pending`.
- At ss_cold a wake-up into a 5 mA load takes about 2.05 us.

The EN pulse and the 5 mA wake-up figures come from review simulations of the cells just before Cc went to 2.65 pF and the wake boost gained its VOUT gate, not from CI. The dip figure comes from the CI run.

Open items, each with its reason, are in `signoff/pending`, which CI prints. Design notes and failures met along the way are in `doc/`, and the review of the plan is in `doc/design_review.rst`.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, GNU make, and `signoff`, the sign-off command installed on the build machines. `signoff` judges every row against the locked limits in `signoff/ldo.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

```
make demo     # the whole regulator waking, stepping its load and sleeping at tt, with its figures
make test     # unit tests of the measurement scripts, then signoff run signoff/ldo.toml
```

`make sim BENCH=wake CORNER=ss_cold` runs one bench at one corner, and `make blocks` runs the block testbenches in `benches/blocks` at tt with plain ngspice. A whole `signoff run` takes about 7 minutes on 8 cores.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each block, and the top level `ldo` (with `ldo_core`, which exposes the loop-break points) |
| benches/ | the system testbenches, plain ngspice decks |
| benches/blocks/ | block testbenches |
| scripts/ | `measure.py` (every figure but one, from the waveforms the decks write) and `lv_stress.py` |
| tests/ | unit tests of both scripts, with their inputs in `tests/cases/` |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design notes, failure notes and the design review |
