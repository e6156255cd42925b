# Saturation clamp replica ratio

## What failed

The clamp of N1's low excursion (xrc, xrd and xsat in the current limit) rebuilds N2 in a small replica of the second stage and its mirror input, and feeds the limit's output mirror once GATE lies a threshold below that copy. The copy's scale sets how far into triode xmno must go before the clamp acts.

| xrd against xmnd | knee at ss_cold | short at ss_cold | recovery peak, ss at 85 C and 1.62 V, removed over 1 us | removed at once |
|---|---|---|---|---|
| no clamp | 10.41 mA | 11.47 mA | 1.353 V | 1.509 V |
| 1/20 | 8.99 mA | 9.95 mA | 1.297 V | 1.305 V |
| 1/10 | 10.30 mA | | 1.333 V | 1.440 V |
| 1/15 (kept) | 9.68 mA | | 1.312 V | 1.358 V |

With the replica at a twentieth the clamp acted before the current limit at ss and -40 C, and took 1.4 mA off the knee there. At a tenth it left N1 at 0.17 V in the short at ss, 85 C and 1.62 V, and the recovery peak missed 1.32 V again.

## Cause

Where the limit acts first (ss at -40 C), N1 sits where the limit puts it, and a clamp that engages earlier only lowers the limit. Where the drive chain saturates first (ss at 85 C and 1.62 V, where GATE cannot fall below about 0.38 V), N1 winds until the clamp stops it, and every 50 mV that N1 winds past the chain's limit adds to the peak when the short lets go. A smaller xrd raises N2R and makes the clamp act earlier at every corner.

## Fix

xrd is a fifteenth of xmnd (0.4 um by 0.5 um) and xrc a twentieth of xmcs, so N2R sits a little below N2. The knee at ss_cold stays 2.2 mA above its 7.5 mA limit, and the recovery at ss, 85 C and 1.62 V peaks at 1.312 V. The remaining gap at that crossing is set by how fast N1 rises once the short lets go, which the release path sets.

## Runs

`signoff sim signoff/ldo.toml limit --corner ss_cold` and the recovery bench at ss_cold with `--at temp=-40,85`, with N1, GATE, N2R and LP saved in a copy of the deck, on the cells as they stood, not kept.
