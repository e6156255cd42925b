# Drive chain, second version

The drive chain carries the error amplifier's output from N1 to the pass gate: the common-source PMOS xmcs, the NMOS mirror xmnd and xmno (M = 4), and the gate diodes that the pass device mirrors. In the first version one 225 um diode set N = 4 at every load, so the chain spent a third of a 5 mA load (1.66 to 1.73 mA of ground current), and xmcs carried 320 uA at 5 mA, which left N1 at 0.26 V at ss, 85 C and 1.62 V. The second version keeps the loop and its compensation and changes how the gate is fed.

## Gate diodes

The gate node has two diodes of the pass device's length. xmdl (64 um) always conducts, and xmdb (217 um) conducts beside it through xmcap, a PMOS current source on IBIAS that holds it to about 90 uA at 5 mA and tt (66 to 121 uA over corners). At light load both conduct and the pass device mirrors their sum with N = 3.2, so the gate pole stays where the first version had it. Above about 1 mA xmdb stays near its cap, the pass device mirrors xmdl with N near 14 for every increment, and the ground current at 5 mA falls to 0.63 to 0.70 mA. xmcap still lets xmdb add a little above its cap, so the pass current over both diodes' current is 11 at 5 mA and tt.

A higher N alone does not work (the note Mirror ratio raised alone). It lowers the gate conductance at every load, and at light load the gate pole falls below twice the crossover. The capped diode lets N rise only where the gate conductance, set by xmdl at several hundred uA, can afford it.

## Second stage and standing currents

xmcs is 40 um instead of 60 um. At 5 mA it carries about 100 uA instead of 320 uA, and at that current its gm per unit current is near the first version's at 5 mA, so the inner loop through Cc still crosses over near 45 MHz at full load. N1 sits at 0.47 V at ss, 85 C, 1.62 V and 5 mA on the schematic, where the first version left it at 0.26 V.

The light-load chain gm comes from two standing currents. xmpu (about 8 uA) feeds GATE, so xmno must sink it, and xmns (2 uA from the folding sinks' bias) sinks current from N2 beside the mirror input, so xmcs carries it on top of its mirror share. xmns raises the chain gm four times more per uA than xmpu, but it takes current from xmnd and lowers the N2 pole, so both are used. The N2 mirror is a quarter of its former size (xmnd 6 um, xmno four 6 um fingers), which keeps that pole high at 2 uA.

## FVF buffer

The gain margin of the first version was set by the buffer's own loop, which rang near 50 MHz (the note FVF buffer loop underdamped). The follower now carries 2 uA from xmfy plus half of the second-stage current through xmty, and the shunt device 1 uA from xmfx. With the follower pole well above the shunt loop's crossover the buffer is damped, and its current still rises with the load. Because xmty follows N1, X falls by up to about 70 mV as N1 falls in a load step, which shortens the load-step undershoot and is modelled (the note Model after the drive chain's second version).

## Bias-good hold

With the capped diode, a supply ramp with EN high overshot to 1.54 V at ss_cold, because X floated up before the bias ran and dragged N1 down when it started (the note Wake from a supply ramp with the capped gate diode). BG is high while BN shows no bias, and its inverter then holds N1 and Y at VIN through weak switches, as in shutdown. The hold costs about 0.5 uA and releases as BN rises.

## Results

The error amplifier is the extracted layout and the other blocks are on the schematic. Figures are from `signoff run signoff/ldo.toml` as `.ci/run` calls it, no mismatch unless stated. The first version's figures are from the CI run before this change.

| Figure | tt | ss_cold | ff_hot | First version |
|---|---|---|---|---|
| ground current at 5 mA (uA) | 654 | 627 | 696 | 1681, 1734, 1656 |
| ground current at 50 uA (uA) | 70.6 | | | 77.9 at tt |
| phase margin, worst of 7 loads and 2 breaks (deg) | 54.4 | 58.0 | 49.3 | 56.3, 60.2, 50.8 |
| gain margin, worst of 7 loads and 2 breaks (dB) | 13.0 | 13.0 | 12.8 | 4.9 at ff_hot, 1 mA |
| supply rejection at 10 kHz, 5 mA (dB) | 43.9 | 41.6 | 45.8 | 43.4, 40.8, 45.5 |
| the same at ss, 85 C, 1.62 V (dB) | | 40.9 | | 29.1 |
| load-step undershoot (mV) | 67.9 | 63.2 | 68.8 | 121, 125, 114 |
| release peak, worst of 30 samples (V) | 1.267 | 1.265 | 1.272 | 1.270, 1.260, 1.280 |
| wake time, 1 mA (us) | 0.95 | 1.66 | 0.64 | 0.93, 1.56, 0.61 |
| dip peak, VIN to 1.1 V for 4 us (V) | 1.309 | 1.296 | 1.317 | 1.411, 1.368, 1.419 |
| highest lv terminal pair at 1.98 V (V) | 1.057 | 1.185 | 0.979 | 1.038, 1.092, 0.978 |

The dropout at 5 mA also improved, from 255 to 288 mV to 176 to 197 mV (the datasheet's further figures). We did not examine why.

Three margins were spent. The phase margin at ff_hot and 50 uA fell by 1.5 deg, because the light-load standing current is smaller and xmdb sees a little source resistance from xmcap. The wake at ss_cold is 0.1 us slower, from the larger gate area on IBIAS (xmcap) and the hold's release. The highest lv terminal pair, the input pair's FB to TAIL early in the wake at ss_cold, rose by 93 mV. Every row holds with the figures above. The dip peak now meets its 1.32 V at every corner, but only by 3 mV at ff_hot, and the under-voltage lockout is meant to give it margin.

## Against the plan's budgets

The plan gave the second version budgets beyond the rows. Met: the ground current at 5 mA (at most 800 uA at every corner), N1 at least 0.45 V at ss, 85 C, 1.62 V and 5 mA (0.47 V on the schematic), 40 dB of supply rejection at that crossing, 10 dB of gain margin, and the current limit's knee and short. Missed: the ground current at 50 uA is 70.6 uA against a 70 uA budget, the rejection at 10 kHz is 41.6 dB at ss_cold against 42 dB, and the extracted phase margin is 49.3 deg at ff_hot against 50 deg. The 500 uA goal at 5 mA was not reached (627 to 696 uA). The gate pole was not measured on its own at each load, so its budget of three times the crossover is covered only through the phase and gain margins.
