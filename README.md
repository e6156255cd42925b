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
| VREF | input | 0.6 V | reference, seen only by gates |
| VOUT | output | 1.20 V, 50 uA to 5 mA | regulated output, 50 pF of cap_cmim on chip |

## Results

Every figure below comes from `signoff run signoff/ldo.toml` on the schematic (transistors with junction areas and estimated wire loads, no layout yet), as `.ci/run` calls it. The mismatch row uses 30 fixed seeds at each corner and combination of supply, temperature and load. The model row and the drawn error amplifier do not exist yet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical, VOUT at each settled checkpoint | 1.164 to 1.236 V | 1.1996 to 1.2002 | | | met |
| function | 1.164 to 1.236 V | 1.1996 to 1.2002 | 1.1996 to 1.2001 | 1.1996 to 1.2067 | met |
| vout_accuracy, mean and 3 sigma over line, load and temperature | 1.164 to 1.236 V | 1.1852 to 1.2152 | 1.1837 to 1.2143 | 1.1853 to 1.2209 | met |
| wake_time, 1 mA | at most 2 us | 0.97 | 1.65 | 0.63 | met |
| wake_peak, after EN and after a VIN ramp | at most 1.32 V | 1.228 | 1.226 | 1.335 | missed at ff_hot, pending |
| load_undershoot, 50 uA to 5 mA in 1 us | at most 250 mV | 158 | 155 | 161 | met |
| phase_margin, worst of 7 loads and 2 breaks | at least 45 deg | 53.9 | 59.5 | 50.5 | met |
| ground_current, 50 uA load | at most 80 uA | 61.1 | | | met |
| shutdown_current, 85 C and 1.98 V | at most 200 nA | 3.6 | 1.7 | 9.8 | met |
| psrr_10k, 5 mA | at least 40 dB | 42.3 | 39.0 | 44.5 | missed at ss_cold, pending |
| psrr_1m, 5 mA (stretch) | at least 20 dB | 3.2 | 0.8 | 5.1 | missed, gates nothing |
| lv_stress, 1.98 V | at most 1.32 V | 1.038 | 1.092 | 0.978 | met |
| bias_startup, after EN and after a VIN ramp | at most 1 us | 0.013 | 0.153 | 0.010 | met |
| model_undershoot | at most 20 % | | | | not built, pending |
| wake_time_slow_cold_high_supply (project row, ss and -40 C at 1.98 V) | at most 2 us | | 1.30 | | met |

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
