# Brown-out, shorts and release

The regulator leaves regulation in three ways: the supply falls below what the pass device needs (dropout), the load asks for more than the current limit gives (a short), or the supply comes up with EN already high. In each case the loop saturates, and the first cut let N1 integrate the error all the way to a rail, so every return to regulation overshot. We now stop the windup at its source, hold the regulator off below a supply it can use, and let the return be an ordinary wake.

## Under-voltage lockout

`cells/lockout.sp` compares a tap of an rppd divider on VIN with VREF and drives RUN and RUNB. RUN releases the soft start, the pass gate (pass_device), the N1 hold (xsn1) and the wake boost (xmk2) of the amplifier. The amplifier's bias keeps running from ENI, so a release costs no bias start.

| Quantity | Design | Limit |
|---|---|---|
| falling threshold | 1.499 V at tt, 1.483 to 1.518 V over corners and samples | 1.48 to 1.52 V |
| rising threshold | 1.546 V at tt, at most 1.565 V | at most 1.60 V |
| hysteresis | 47 mV | at least 30 mV |
| current with EN high | 1.3 to 2.6 uA | at most 3 uA |
| release after the bias at ss_cold | at most 0.057 us over 30 samples | at most 0.1 us |

Its parts:

- The divider is switched off with EN low, so the block draws nothing in shutdown. While locked, xhs shorts the lowest unit (xrh), which lifts the threshold by the hysteresis. The thresholds come from the resistor ratio and the comparator's offset, not from the bias.
- The comparator is an lv PMOS pair (headroom at 1.48 V and -40 C) with diode loads cross-coupled at 0.6 for gain without hysteresis of its own. Its tail comes from its own 0.25 uA bias output (IBUV), with four more units for about 0.5 us after EN so that it decides soon after the bias settles.
- VREF reaches the comparator through a copy of the divider around the tap, so the charge that TAIL couples into both gates at wake moves them alike.
- The lock is fail-safe. REL is pulled up only by a mirror of the comparator's VREF-side current, and a bias-free sink of 25 to 50 nA holds it low, so with no bias or a starved bias the block stays locked. RUN's pull-up conducts only once VIN is a PMOS threshold above VREF, and a 24 fF capacitor holds RUN at VSS on a supply ramp. RUN stays below 0.05 V at 1.1 V and on a 10 us ramp from 0 V.

The thresholds are read by a DC sweep of the block with the bias block (lockout bench), so they carry no comparator delay. On a fall at 1/60 V/us the lock comes about 9 mV lower and the release 9 mV higher.

## Windup in a short

In a short the current limit holds N1 where the replica sees its threshold. Where the drive chain saturates first (ss at 85 C and 1.62 V, where GATE cannot fall below about 0.38 V), N1 fell to 0.10 V and the removal of the short over 1 us peaked at 1.353 V, 1.509 V removed at once. The current limit now also clamps N1 at the edge of the drive chain's range. xrc and xrd rebuild N2 in a small copy of the second stage and its mirror input, and once GATE lies a threshold below that copy, xmno has left saturation and a lower N1 gives no more drive. xsat then feeds the limit's output mirror and N1 winds no further. The same recovery now peaks at 1.312 V (1.358 V at once). The copy is scaled so that the limit still acts first at ss and -40 C, where the knee fell from 10.41 to 9.68 mA (the note Saturation clamp replica ratio).

## Supply edges

Cc holds N1 against X, which follows VOUT and not VIN. When VIN moves, N1 must move with it, and the first stage can only move N1 by charging Cc through an input error. A fall of 0.46 V in 1 us needed about 1 uA, which took 46 mV of VOUT at ff_hot. The same term sets the supply rejection at 10 kHz. `cells/supply_feedforward.sp` copies Cc from VIN (four cap_cmim units, as Cc) onto the source of a common-gate NMOS whose drain is N1, so the supply edge itself carries Cc's charge out of N1. The source node is outside the loop, and a PMOS copy returns the standing 0.5 uA to N1. A rising edge can push at most that 0.5 uA into N1.

## Release

The overshoot boost of the first cut mirrored its excess 20:1 into N1, about twelve times gm1 while it conducted, and rang near 5 MHz after a fast release. With the windup stopped at N1 and the return from a lock made into a wake, the boost only has to answer an ordinary release. Its output mirror is now 1:2 (at most about 0.9 uA), which the loop absorbs with at least 12.8 dB of gain margin while it conducts (loop_release bench). The plain loop already holds the 5 mA to 50 uA release near 1.26 V.
