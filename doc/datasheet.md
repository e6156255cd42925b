# Bostrel LDO datasheet

Bostrel is a capacitor-less low-dropout regulator hard macro for IHP SG13G2. It takes 1.62 to 1.98 V and delivers 1.20 V for loads of 50 uA to 5 mA, with only 50 pF of cap_cmim on chip at the output. It wakes from EN in under 2 us and draws a few nA with EN low, so it suits the 1.2 V analog domain of a duty-cycled sensor chip that sleeps between readouts.

The error amplifier is a PMOS-input folded cascode followed by a common-source PMOS stage, whose current an NMOS mirror delivers to the gate of an sg13_hv pass device. The compensation capacitor Cc is fed from VOUT through a flipped-voltage-follower (FVF) buffer into the first-stage output, so there is no right-half-plane zero and the pass-gate pole stays high. The pass device mirrors two gate diodes, the second capped near 90 uA, so the drive chain spends little of a heavy load, and standing currents keep it fast at light load. A current limit in a replica of the pass device holds a shorted output near 12 mA and stops the amplifier from winding up behind it. A supply feedforward carries the compensation capacitor's charge on supply edges, and a small overshoot boost helps the amplifier on a load release. A self-biased beta multiplier feeds every block, and a soft-start ramp enters the amplifier beside the reference. An under-voltage lockout holds the regulator off below about 1.50 V of VIN and releases it through a normal soft start above about 1.55 V.

## Block diagram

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

## Pins

| Pin | Direction | Range | Description |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V | input supply of every block |
| VSS | ground | 0 V | substrate and return |
| EN | input | low at most 0.3 V, high from 1.0 V to VIN | enable, active high |
| VREF | input | 0.6 V | reference, seen only by gates, driven at DC through 10 kOhm or less |
| VOUT | output | 1.20 V, 50 uA to 5 mA | regulated output, with 50 pF of cap_cmim on chip |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Input voltage VIN | 1.62 | 1.80 | 1.98 | V |
| Load current | 0.05 | | 5 | mA |
| Temperature | -40 | 27 | 85 | C |
| Reference VREF | | 0.6 | | V |
| Source resistance of VREF | | | 10 | kOhm |
| Output capacitance (cap_cmim on chip) | | 50 | | pF |

Every testbench drives VIN through 0.1 Ohm, VREF through 10 kOhm and EN through 1 kOhm with 10 ns edges, and has 50 pF of cap_cmim at VOUT, one unit that follows the capacitor corner. Other output capacitances were not simulated. The load is an sg13_hv NMOS sink mirrored from the bench current, 1:20 with 800/2 um in every bench but the two loop benches, and 1:10 with 100/1 um in those, so it carries nothing at VOUT = 0. The loop figures hold with the loop bench's sink, whose gate-drain coupling damps the loop. With an ideal current sink the phase margin falls below 45 deg at ff with bcs passives, -40 C and 1.98 V near 2 mA (runs outside CI, not kept). A cascoded current-source load comes close to an ideal sink.

## Electrical characteristics

The three corners are those of the specification:

| Corner | Transistors | Resistors, capacitors, HBT | VIN | Temperature |
|---|---|---|---|---|
| tt | tt | typical | 1.80 V | 27 C |
| ss_cold | ss | wcs | 1.62 V | -40 C |
| ff_hot | ff | bcs | 1.98 V | 85 C |

Every figure in the table below is from the CI run before the under-voltage lockout, the saturation clamp and the supply feedforward were added, `signoff run signoff/ldo.toml` as `.ci/run` calls it. README gives the figures of the present CI run, with the rows that those blocks added, and the table here has not been redrawn from it. In that run the error amplifier, with Cc and the FVF buffer, is the extracted layout (C only), and the other blocks are on the schematic with junction areas and estimated wire loads. The Source column names that mix "amplifier extracted". signoff itself labels the same rows "on the schematic", because not every block is drawn yet. vout_accuracy and release_peak use 30 fixed-seed mismatch samples at each corner.

| Parameter | Conditions | Limit | tt | ss_cold | ff_hot | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Output voltage (function) | at each settled checkpoint of wake, load step and sleep | 1.164 to 1.236 | 1.1998 to 1.2001 | 1.1998 to 1.2000 | 1.1997 to 1.2001 | V | amplifier extracted | met |
| Output accuracy (vout_accuracy) | mean and 3 sigma over 1.62 and 1.98 V, -40 and 85 C, 50 uA and 5 mA | 1.164 to 1.236 | 1.1862 to 1.2134 | 1.1862 to 1.2134 | 1.1862 to 1.2135 | V | amplifier extracted | met |
| Wake time (wake_time) | EN edge to within 2 % of final, 1 mA, from a settled shutdown | at most 2 | 0.95 | 1.66 | 0.64 | us | amplifier extracted | met |
| Wake time into full load (wake_time_full_load, stretch) | EN edge to within 2 % of final, 5 mA, from a settled shutdown | at most 2 | 1.08 | 1.86 | 0.74 | us | amplifier extracted | met from a settled shutdown, gates nothing |
| Wake time at 1.98 V (wake_time_slow_cold_high_supply) | ss and -40 C at 1.98 V, 1 mA, from a settled shutdown | at most 2 | | 1.33 | | us | amplifier extracted | met |
| Wake peak (wake_peak) | after EN from a settled shutdown and after a VIN ramp, 1 mA | at most 1.32 | 1.222 | 1.222 | 1.268 | V | amplifier extracted | met |
| Load undershoot (load_undershoot) | 50 uA to 5 mA in 1 us | at most 250 | 68 | 63 | 69 | mV | amplifier extracted | met |
| Release peak (release_peak) | highest VOUT after 5 mA to 50 uA in 1 us, worst of 30 samples | at most 1.32 | 1.267 | 1.265 | 1.272 | V | amplifier extracted | met |
| Phase margin (phase_margin) | worst of 7 loads from 50 uA to 5 mA and of breaks at VOUT and FB, with the loop bench's sink | at least 45 | 54.4 | 58.0 | 49.3 | deg | amplifier extracted | met |
| Gain margin (gain_margin) | worst of the same loads and breaks | at least 10 | 13.0 | 13.0 | 12.8 | dB | amplifier extracted | met |
| Ground current (ground_current) | 50 uA load | at most 80 | 70.6 | | | uA | amplifier extracted | met |
| Ground current at full load (ground_current_full_load) | 5 mA load | at most 800 | 654 | 627 | 696 | uA | amplifier extracted | met |
| Shutdown current (shutdown_current) | EN low, 85 C and 1.98 V | at most 200 | 5.0 | 2.4 | 13.3 | nA | amplifier extracted | met |
| Supply rejection at 10 kHz (psrr_10k) | 5 mA | at least 40 | 43.9 | 41.6 | 45.9 | dB | amplifier extracted | met |
| Supply rejection at 10 kHz, slow and hot (psrr_10k_slow_hot) | ss and 85 C at 1.62 V, 5 mA | at least 40 | | 40.9 | | dB | amplifier extracted | met |
| Supply rejection at 1 MHz (psrr_1m, stretch) | 5 mA | at least 20 | 4.4 | 2.9 | 6.0 | dB | amplifier extracted | missed, gates nothing |
| Supply dip peak (dip_peak) | VIN dips to 1.1 V for 4 us with EN high, 1 mA | at most 1.32 | 1.309 | 1.296 | 1.317 | V | amplifier extracted | met |
| Current-limit knee (current_limit) | load at which VOUT has fallen 5 %, load ramped from 5 to 20 mA in 30 us | at least 7.5 | 10.35 | 10.41 | 10.65 | mA | amplifier extracted | met |
| Current in a short (short_current) | VOUT to VSS through 1 Ohm, from 3 to 4 us after EN | at most 15 | 11.87 | 11.47 | 12.67 | mA | amplifier extracted | met |
| lv device stress (lv_stress) | highest terminal-pair voltage of any sg13_lv device, 1.98 V | at most 1.32 | 1.057 | 1.185 | 0.979 | V | amplifier extracted | met |
| Bias start-up (bias_startup) | to 90 % of nominal after EN and after a VIN ramp | at most 1 | 0.013 | 0.158 | 0.010 | us | amplifier extracted | met |
| Model agreement (model_undershoot) | load-step undershoot of the model, fitted at the corner, against the transistors | at most 20 | 14.5 | 12.6 | 15.4 | % | model against amplifier extracted | met |
| Model agreement in a short (model_short_current) | current into a 1 Ohm short, model against transistors | at most 10 | 0.46 | 0.02 | 0.79 | % | model against amplifier extracted | met |

No row is pending. The wake rows were taken at the corner's own supply, so ss_cold and ff_hot wake at 1.62 and 1.98 V.

## Further figures

These figures and the curves below come from the datasheet runs of `make datasheet-runs`, outside CI, made before the under-voltage lockout, the saturation clamp, the supply feedforward and the smaller overshoot boost were added, and not rerun since. They were made with the netlists of that CI run (the extracted error amplifier and the other blocks on the schematic) and with no mismatch (`--samples 0`). No row judges them.

| Figure | Conditions | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| Dropout voltage | VIN less VOUT where VOUT is 2 % below its value at VIN = 1.62 V, 5 mA | 185 | 197 | 176 | mV |
| VIN at dropout | same point | 1.360 | 1.371 | 1.351 | V |
| VOUT at VIN = 1.62 V | 5 mA, VIN falling at 10 mV/us | 1.1986 | 1.1985 | 1.1987 | V |
| Short-circuit input current | VOUT to VSS through 1 Ohm, from 3 to 4 us after EN | 13.1 | 12.7 | 14.0 | mA |
| Output noise, 10 Hz to 100 kHz | 1 mA | 65.4 | 56.6 | 70.8 | uV rms |
| Output noise density at 100 Hz | 1 mA | 1.94 | 1.66 | 2.11 | uV/sqrt(Hz) |
| Output noise density at 10 kHz | 1 mA | 212 | 184 | 229 | nV/sqrt(Hz) |
| Loop crossover, break at VOUT | 50 uA | 6.13 | 6.06 | 6.37 | MHz |
| Loop crossover, break at VOUT | 5 mA | 44.9 | 42.6 | 46.4 | MHz |
| Phase margin, break at VOUT | 5 mA | 60.4 | 65.6 | 57.5 | deg |
| Gain margin, break at VOUT | 50 uA | 18.1 | 18.3 | 17.4 | dB |
| Gain margin, break at VOUT | 5 mA | 15.4 | 16.6 | 14.6 | dB |
| Ground current at 5 mA | 5 mA load | 654 | 627 | 696 | uA |

The dropout bench (`benches/dropout.sp`) wakes the regulator at the corner's supply, moves VIN to 1.98 V and then lowers it to 1.2 V at 10 mV/us, so the output leaves regulation rather than recovering from dropout. The reference output at 1.62 V is read on the same ramp, and this cancels most of the small offset that the ramp itself causes. The figures are printed by `python3 scripts/measure.py dropout`.

With the output shorted, FB falls to VSS and the drive chain turns fully on, until the current limit pulls N1 up at about 11 to 13 mA. The drive chain draws about a tenth of the pass current on top, so the input current exceeds the current in the short. The current in the short and the knee of the limit are rows of the CI run (short_current and current_limit in the table above), and the short bench's input current is printed beside them. Self-heating of the pass device is not modelled, so the short-circuit figures hold only for a short that lasts microseconds.

Ground current against load, from the ground runs below, in uA.

| Load | tt | ss_cold | ff_hot |
|---|---|---|---|
| 50 uA | 70.6 | 57.9 | 86.1 |
| 200 uA | 107.8 | 93.3 | 124.9 |
| 1 mA | 238.7 | 213.7 | 265.7 |
| 2 mA | 354.5 | 322.9 | 390.8 |
| 5 mA | 654 | 627 | 696 |

### Noise

The noise figures are from ngspice `.noise` in `benches/noise.sp`, with VOUT as the output and VREF as the input source. ngspice devices make no noise in a transient, so no transient bench shows any. The bench's source resistors are marked noiseless, so the figures are the regulator's own noise without that of the reference or its 10 kOhm. `python3 scripts/measure.py noise` integrates the density from 10 Hz to 100 kHz as a power law between sweep points, as ngspice does. On the schematic at tt, ngspice's own total over the same band and the script both gave 66.3 uV.

We checked first that the kit's rppd resistors make thermal noise in `.noise`. A lone 15 kOhm divider unit without current reads 15.753 nV/sqrt(Hz), and 4kTR of its measured 14.971 kOhm at 27 C is 15.753 nV/sqrt(Hz). With the 10 uA of the divider the same unit reads 82.5 nV/sqrt(Hz) at 10 Hz, so its flicker noise is modelled as well. The check is `benches/blocks/rppd_noise.sp`, run by `make blocks` (alone with `make blocks BLOCKS=rppd_noise`), which fails when the two thermal figures differ by more than 2 %.

The density falls at about 10 dB a decade up to about 100 kHz, so flicker noise dominates the 10 Hz to 100 kHz band. A breakdown by device was not kept, so none is given here.

## Curves

Each plot is generated by `scripts/datasheet_plots.py` (`make datasheet-plots`) from the runs of `make datasheet-runs` in `build/datasheet`, and names its runs in a footnote. The script checks every run with the bench's own measurement in `scripts/measure.py` before it draws, and reuses its functions for the loop gain and the supply rejection. The runs are on the extracted error amplifier with the other blocks on the schematic, and without mismatch.

### Wake-up

![Wake-up from EN at three corners](datasheet/wake.png)

VOUT after the EN edge at 1 mA, from a settled shutdown. Generated by scripts/datasheet_plots.py from `signoff sim signoff/ldo.toml wake -j 2 --samples 0 --corner tt,ss_cold,ff_hot --out build/datasheet/wake`.

The output stays at 0 V for 0.25 to 0.9 us after the edge and then rises with the soft-start ramp. The slow-cold corner is the slowest, at 1.66 us to within 2 %.

### Load step and release

![Load step and release at three corners](datasheet/loadstep.png)

VOUT for a load step from 50 uA to 5 mA and back, with 1 us edges. Generated by scripts/datasheet_plots.py from `signoff sim signoff/ldo.toml loadstep -j 2 --samples 0 --corner tt,ss_cold,ff_hot --out build/datasheet/loadstep`.

The undershoot comes about 0.1 us into the rising edge. VOUT rises smoothly through the release edge, with under 3 mV of ripple, to its peak at the end of the edge. The overshoot boost then pulls it back, at tt to 1.191 V 0.13 us later, and it is within 5 mV of its final value 0.1 to 0.2 us after the edge. The peaks in the legend are those of the nominal runs, and the worst of 30 samples is in the table above.

### Loop gain and phase

![Loop gain and phase at 50 uA and 5 mA](datasheet/loop.png)

Loop gain T with the break at VOUT at 50 uA and 5 mA, by Tian's method from the injected and returned signals in loop_vout_50u.txt and loop_vout_5m.txt. Generated by scripts/datasheet_plots.py from `signoff sim signoff/ldo.toml loop -j 2 --samples 0 --corner tt,ss_cold,ff_hot --out build/datasheet/loop`.

The break at VOUT at 50 uA gives the worst phase margin of all loads and both breaks at every corner. The gain margin is -20 log10 |T| where the phase passes -180 deg (`gain_margin` in scripts/measure.py). It is smallest at 1 to 2 mA, between the loads plotted, and the project row gain_margin holds it to 10 dB at every load and break (12.6 dB at worst in the table above).

### Supply rejection

![Supply rejection against frequency](datasheet/psrr.png)

Rejection 20 log10 |v(vin)/v(vout)| at 5 mA. Generated by scripts/datasheet_plots.py from `signoff sim benches/datasheet.toml rejection -j 2 --samples 0 --corner tt,ss_cold,ff_hot --out build/datasheet/psrr` and `signoff sim benches/datasheet.toml rejection -j 1 --samples 0 --corner ss_cold --at temp=85 --out build/datasheet/psrr_slow_hot`.

The rejection falls at 20 dB a decade from the kHz range, crosses 0 dB near 2 MHz and lies between -4 and +5 dB from there to 30 MHz, so ripple there is passed with up to 4 dB of gain. The dashed curve is slow process at 85 C and 1.62 V, the case of the psrr_10k_slow_hot row, which reads 56 dB at 1 kHz and 40.9 dB at 10 kHz. `rejection` is the psrr deck under a name of its own in `benches/datasheet.toml`, so that no row stops the runs.

### Ground current against load

![Ground current against load](datasheet/ground.png)

Input current less load current, averaged from 6 to 8 us of each run, with EN rising at 0.2 us. Generated by scripts/datasheet_plots.py from `signoff sim benches/datasheet.toml ground -j 2 --samples 0 --corner tt,ss_cold,ff_hot --at iload=50u,200u,1m,2m,5m --out build/datasheet/ground`.

`ground` is the iq deck under a name of its own, so that the ground current rows, which hold 50 uA and 5 mA alone, do not judge the loads in between. At 5 mA the drive chain spends about an eighth of the load current, because the pass device's mirror ratio rises with the load.

### Output against input

![VOUT against VIN at 5 mA](datasheet/dropout.png)

VOUT against VIN at 5 mA, with VIN falling from 1.98 to 1.2 V at 10 mV/us. Generated by scripts/datasheet_plots.py from `signoff sim benches/datasheet.toml dropout -j 2 --samples 0 --corner tt,ss_cold,ff_hot --out build/datasheet/dropout`.

On the ramp VOUT moves by less than 1.4 mV from 1.98 to 1.62 V. Below the dropout point VOUT does not track VIN less the pass device's drop. It falls below 0.5 V once VIN is below 1.24 V at tt (1.29 V at ss_cold) and ends at 0.14 to 0.54 V at VIN = 1.2 V (0.54 V at ff_hot). In this range the bias and the FVF buffer are starved, as in the supply-dip case.

### Short-circuit current

![Input current with VOUT shorted](datasheet/short.png)

Input current with VOUT shorted to VSS through 1 Ohm after EN. Generated by scripts/datasheet_plots.py from `signoff sim benches/datasheet.toml short -j 2 --samples 0 --corner tt,ss_cold,ff_hot --out build/datasheet/short`.

### Output against load current

![VOUT against load current up to the short](datasheet/limit.png)

VOUT against load current with the load ramped from 5 to 20 mA in 30 us, and a dot of the same colour for VOUT shorted to VSS through 1 Ohm. Generated by scripts/datasheet_plots.py from `signoff sim benches/datasheet.toml limit -j 2 --samples 0 --corner tt,ss_cold,ff_hot --out build/datasheet/limit` and `signoff sim benches/datasheet.toml short -j 2 --samples 0 --corner tt,ss_cold,ff_hot --out build/datasheet/short`.

VOUT stays within 5 mV of its value at 5 mA up to 8.6 to 9.4 mA and is 5 % low at the knee, 10.35 mA at tt (10.41 mA at ss_cold, 10.65 mA at ff_hot). It collapses through 0.6 V at 11.9 mA at tt (11.8 and 12.6 mA). After a brief peak the current ends the ramp within 1 % below the current in the short, 11.87 mA at tt (11.46 and 12.67 mA), so the limit holds its current down to the short and does not fold back. Each curve ends at 0.20 to 0.30 V, where the bench's mirrored sink, out of saturation, carries the limited current, so that end is set by the bench and not by the regulator.

### Output noise

![Output noise density at 1 mA](datasheet/noise.png)

Output noise density at 1 mA with its integral over the shaded 10 Hz to 100 kHz in the legend. Generated by scripts/datasheet_plots.py from `signoff sim benches/datasheet.toml noise -j 2 --samples 0 --corner tt,ss_cold,ff_hot --out build/datasheet/noise`.

## Behavioural model and duty-cycle record

`model/ldo.va` is a Verilog-A model of the regulator with the same pins, for system simulations and for records too long for transistors. Its parameters are fitted at each corner from block runs on the extracted amplifier by the model bench, which `signoff run signoff/ldo.toml` runs at every corner. Its equations, the fit and the agreement are in the note Behavioural model. The model reads the load-step undershoot 13 to 15 % high, wakes later than the transistors because the wake boost is not modelled, and has no mismatch or noise. It carries the current limit, and the current that it puts into a 1 Ohm short is within 0.8 % of the transistors' at every corner (model_short_current above).

A sensor duty cycle of 100 us, run for 1 ms on the model, gives these figures:

<!-- duty-cycle record begin: written by scripts/records.py -->
The record was made by `make model-records`, which fits the model at tt (`signoff sim signoff/ldo.toml model --corner tt --out build/records/fit`, extracted error amplifier) and runs `benches/records/duty_cycle.sp` on it for ten cycles of 100 us. Each cycle wakes the regulator at 5 us, draws 5 mA from 8 to 29 us with 1 us edges, and puts it to sleep at 32 us. The same deck ran two cycles on the transistors for comparison. The charge spread between model cycles was 0.00 %.

| Figure | Unit | Model, cycles 2 to 10 | Transistors, cycle 2 |
|---|---|---|---|
| Charge drawn from VIN per cycle | nC | 119.61 | 119.83 |
| Charge delivered to the load per cycle | nC | 105.60 | 105.61 |
| Average input current | uA | 1196.1 | 1198.3 |
| Charge beyond the load's | % | 13.3 | 13.5 |
| Wake time, EN to 2 % of VOUT | us | 1.05 | 0.82 |
| Lowest VOUT in the readout | V | 1.121 | 1.132 |
| Input current asleep | nA | 0.14 | 0.92 |
<!-- duty-cycle record end -->

The record and its transistor comparison were made before the under-voltage lockout, the saturation clamp and the supply feedforward were added, and were not rerun. The charge per cycle on the model is within 0.3 % of the transistors'. The asleep figure of the model is the leakage of the block run's DC shutdown point. The transistors read more from 28 to 68 us after EN falls, and the cause of the difference was not examined. Both are below 1 nA, so they take less than 0.001 % of the charge per cycle.

## Conditions of use and known limits

- VREF must be driven. A high-impedance VREF is pulled up by the input pair after EN, and VOUT runs towards VIN.
- An EN-low pulse of any length restarts the soft start, so VOUT falls and ramps again.
- Below about 1.50 V of VIN (1.48 to 1.52 V over corners and mismatch) the lockout turns the regulator off, and above about 1.55 V (at most 1.57 V) it wakes it again through the soft start, as from EN. A dip that stays above the falling threshold, with VIN edges of 1 us or slower, is ridden through in regulation (dip_shallow in README). VIN edges of 0.1 us are not ridden through: VOUT leaves 1.164 to 1.32 V, also for a step from 1.98 to 1.62 V inside the supply range (runs outside CI, not kept).
- The wake figures start from a settled shutdown. Within milliseconds of the supply's rise, and longer at -40 C, the supply feedforward's node FS and other nodes that only leakage discharges still hold the charge of the rise, so the wake is slower (into 5 mA it takes more than 2 us at ss_cold) and VOUT sits up to about 16 mV low for 1 to 3 us after it (runs outside CI, not kept).
- Load edges must be 1 us or slower. With 100 ns edges at tt the 5 mA step pulls VOUT down by 0.94 V and the release peaks at 1.41 V, and at ss with 85 C and 1.62 V by 1.04 V and at 1.54 V (`signoff sim benches/datasheet.toml loadstep_fast --corner tt` and `--corner ss_cold --at temp=85`, extracted amplifier, outside CI). The 50 pF cannot carry the step until the loop responds.
- The ground current at 50 uA is 84 to 86 uA at fast or bcs crossings at 85 C, as the Crossings note gives it. The specification holds it at typical only.
- The overshoot boost mirrors at most about 0.9 uA into N1, so it adds no ripple after a 1 us release (release_ripple above).
- A 1 Ohm short carries the current of short_current above, and the input current is about a tenth more. The pass current peaks at 30 to 61 mA for a few tenths of a microsecond before the limit acts (the note Crossings, run before the saturation clamp was added). The limit was not run with mismatch, and self-heating of the pass device is not modelled.

## Layout and area

![Error amplifier layout](error_amp_layout.png)

The error amplifier, with Cc and the FVF buffer, is drawn by the Magic script `layout/error_amp.tcl` from the kit's generators. Its bounding box is 16,201 um2 (`error_amp.area_um2` in `signoff run signoff/error_amp.toml`, which passes its DRC, LVS and own row). The picture is made by `scripts/layout_png.py`. The enable, bias, soft-start, pass device, divider and 50 pF output capacitor are not drawn yet, so the area of the whole macro is not known.
