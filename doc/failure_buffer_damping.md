# FVF buffer loop underdamped

## What failed

The gain margin of the first version was 4.9 dB at ff_hot and 1 mA (VOUT break, extracted amplifier), from a sharp phase drop between 40 and 100 MHz. Tripling both fixed currents of the buffer (follower 3 uA, shunt 9 uA) raised the gain margin to 11 dB on the schematic, but at ss with 85 C and 1.62 V and 5 mA the buffer output X sat at 1.26 V instead of 0.52 V, so xmf1 was off and the buffer had left its range. A wider shunt device (2 um by 1 um) instead gave 6 dB of peaking at 160 MHz in the buffer's transfer from VOUT to X.

## Cause

The buffer is a two-node loop. The follower pole gm(xmf1)/C_X must lie well above the shunt loop's crossover gm(xmf2)/C_Y, and in the first version it lay at about a third of it (45 uS into 0.3 pF against 25 uS into 60 fF), so the loop rang near 50 MHz. More shunt current, or a stronger shunt device, only raises gm(xmf2). At the slow and hot crossing the 1 um by 2 um shunt device also cannot sink three times the current with Y held below VIN, so X rises.

## Fix

The follower now carries more current than the shunt: 2 uA from xmfy plus half of the second-stage current through xmty, against 1 uA from xmfx, and the load-tracking copy into X (xmtx) was removed. xmf1 is in weak inversion, so its gm rises in proportion to the tracked current, while xmf2 in strong inversion sees it only as a square root. The buffer's phase at 63 MHz and 2 mA went from -30 to -18 deg, the gain margin on the extracted amplifier is 12.8 dB at worst, and X stays at 0.41 to 0.43 V at ss, 85 C, 1.62 V and 5 mA.

## Runs

Loop bench at the three corners and an AC probe of X over VOUT at ff_hot and 2 mA, and an operating point at ss, 85 C and 1.62 V, on scratch copies of the cells, outside CI and not kept. The gain margin figure is from `signoff sim signoff/ldo.toml loop` at tt, ss_cold and ff_hot with the amplifier extracted.
