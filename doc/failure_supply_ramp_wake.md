# Wake from a supply ramp with the capped gate diode

## What failed

With the capped second gate diode, the wake bench's supply ramp (EN high while VIN rises from 0 to 1.62 V in 10 us) peaked at 1.54 V at ss_cold, against 1.32 V. The wake from EN was unchanged. With xmcap biased from ENB instead of IBIAS the peak was 1.30 to 1.35 V.

## Cause

With EN high the shutdown switches are open during the ramp, and the amplifier has no bias until VIN reaches about 1.45 V at ss_cold. X floats up with N1 to within 0.4 V of VIN. When the bias starts, the buffer pulls X down by about 1 V within 100 ns, and Cc drags N1 down with it, so the drive chain turns fully on before the loop can act. The first version rode this out because its N = 4 diode held the pass current to four times the chain's. With N near 14 at heavy currents the same chain current drives several times more pass current, and xmcap, biased from IBIAS, only starts with the bias.

## Fix

A bias-good detector holds N1 and Y at VIN, as in shutdown, until BN shows that the bias runs. xbgd pulls BG down against a 0.5 uA pull-up once BN rises, and the inverter releases xhn1 and xhy. X then starts at VSS and N1 at VIN, as after EN, and the ramp wake peaks at 1.22 V at ss_cold on the extracted amplifier.

Three trials came first. Holding X at VSS alone let N1 stay low while VIN rose, so VOUT followed VIN (1.48 V). A strong N1 hold delayed the wake from EN to 1.74 us at ss_cold, because the wake boost could no longer pull N1 down before the bias ran. A pull-up gated by BN released late, at 1.71 us. The weak xhn1 (0.5 um by 16 um) lets the wake boost win after EN, and the wake from EN reads 1.66 us at ss_cold against 1.56 us for the first version.

## Runs

`signoff sim signoff/ldo.toml wake` at the three corners on scratch copies of the cells, and a transient of the supply ramp with the inner nodes saved, outside CI and not kept. The 1.22 V and 1.66 us figures are from `signoff run signoff/ldo.toml` as `.ci/run` calls it.
