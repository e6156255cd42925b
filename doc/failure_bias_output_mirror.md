# Bias outputs: plain mirror and first cascode bias

## What failed

IBAMP and IBSS must hold their current from 0.5 V up to VIN. The first outputs were plain copies of the core diode (xm1). A DC sweep of one copy against a 1 uA diode at tt showed the current moving by 22 % between 0.5 V and 1.9 V at L = 1u and by 9 % at L = 2u. Making the copies long enough to pass would have put several hundred fF more on nbias and slowed the start-up.

We then cascoded the outputs, with the cascode gate taken from a long diode fed by a PMOS copy of the core. With a 0.5u/10u diode at a quarter of the core current and 8u/0.5u cascodes, the output foot sat at 0.24 V at ss_cold, but the casc node settled with a time constant of about 50 ns. In the start-up transient at ss_cold the foot fell to 0.04 V for about 40 ns while casc caught up, so the output sagged well below the core current and reached 90 % of its final value 159 ns after ENI.

## Cause

The casc node carried the gates of both cascodes and of the diode, a few tens of fF, and was charged and held by a diode biased at about 0.2 uA, whose conductance was too low for that load.

## Fix

The cascodes were shrunk to 2u/0.5u, the diode to 0.3u/6u and the PMOS copy raised to half the core current. The foot now sits between 0.26 V (ss_cold) and 0.41 V (ff_hot), and the outputs stay within 0.32 % of their current from 0.5 V to VIN at tt, ss_cold and ff_hot. With the final cell, benches/blocks/bias.sp reaches 90 % of the nominal current 147 ns after ENI at ss_cold.

## Runs

The failing figures come from plain ngspice runs of scratch decks (one output copy swept alone at tt, and the start-up bench with the earlier cell at ss_cold), which were not kept. The fixed figures come from a DC sweep of the final cell with VOUT from 0.5 V to VIN, and from benches/blocks/bias.sp with its model lines, temperature and supply changed to each corner.
