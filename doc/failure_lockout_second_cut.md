# Lockout: attempts after the first cut

The lockout now compares the divider tap with a replica of VREF on an lv pair whose diode loads are cross-coupled at 0.6. REL is pulled up by a PMOS mirror of the VREF-side diode and down by an NMOS mirror of the tap-side diode, and a bias-free sink holds it low. RUN's pull-up passes through a PMOS whose gate is VREF. Several steps on the way failed, and each is recorded here with the change that replaced it.

## Release current from the bias

We first pulled REL up with a plain copy of IBIAS and let the tap-side diode pull it down. At wake the copy conducted as soon as IBIAS came down, about 100 ns before TAIL had risen far enough for the pair to conduct, so REL rose and RUN was released before the comparator had decided. Nothing pulls REL up now except the mirror of the VREF-side diode, which carries current only once the pair does and the tap is above the reference.

## Lock node held by a long PMOS

With the lock node (high for locked) held up by a 0.3 um by 160 um PMOS stack, the node lagged VIN on the 10 us supply ramp and RUN followed VIN from 0.5 V at tt and between 0.6 and 1.4 V at ss_cold. The stack has about 0.2 pF of channel under its gate and charges it through its own resistance. The comparator output was turned around so that the node that must stay put (REL) sits low, where its capacitance to VSS holds it.

## Output gates on the supply ramp

Even with REL low, RUN rose to 0.3 to 0.45 V while VIN was between 0.5 and 0.7 V. The ramp moves a node that couples to VIN through a PMOS well or an inverted PMOS gate by about 0.2 nA per fF, and below 0.7 V no transistor at ss_cold conducts that much. The RUN pull-up now passes through xpv, which conducts only once VIN is a PMOS threshold above VREF, xpo has its bulk on RG instead of VIN, and xcu (24 fF) ties RUN to VSS. RUN then stays below 0.06 V on the ramp at every corner.

## TAIL coupling into the tap

At wake the tap settles in about 150 ns at ss_cold, but the tail current arrives only once IBIAS has come down, and TAIL then rises by 0.7 to 0.9 V in 50 ns. The tap-side lv device is in accumulation while TAIL is below the tap, and its gate capacitance lifted TAP by 20 mV with a 2 um by 1 um pair and by 40 to 80 mV with 4 um by 2 um. A lift of that size releases the block at VIN up to 100 mV below the rising threshold, and the hysteresis then keeps it released. The comparator now takes VREF through a copy of the divider around the tap (xqt, xqb), so both gates see the same impedance and move together. It costs 39 rppd units and no current.

## Precharged load diodes

Capacitors from ENI onto LEFT and RIGHT lifted both diode nodes by about 0.4 V at wake and moved the release to 7 ns after the bias. They also released the block at VIN = 1.54 V at ss_cold, below the locked threshold, because the kick is common to both diodes but reaches REL through two different paths, and REL rose. They were removed. The capacitor from ENB onto IBIAS was kept. It takes 30 ns off the wake and moves both sides of the pair alike.

## Tail boost held by RUN

A tail of four units while RUN was low brought the ss_cold release within 50 ns of the bias, but on the slow rising ramp at tt and ff_hot RUN rose, fell and rose again within 0.1 us. Dropping the tail at the decision moves the comparator's offset by a few mV, more than the tap gains in that time from the hysteresis switch. The boost (xmw, xws) is now timed from EN by the charge of xct and ends about 0.5 us after it, long before any slow ramp reaches a threshold.

## Loads in strong inversion

Diode loads of 1 um by 12 um cut the spread of the trip point from 3.5 to 2.0 mV at the tap (16 samples at tt). Their nodes then swing about 0.9 V at wake at ss_cold, and the release came 216 to 370 ns after the bias, so the 2 um by 4 um loads in weak inversion were kept.

## Bias good in the testbench

With IBUV at 0.25 uA the enable edge couples a spike into IBUV that passes 90 % of its final current at once, and the measure timed the release from 6 ns after EN. The release is now timed from the last crossing of 90 % (bias_good_time in scripts/measure.py).

## Release over the samples

With everything above, the ss_cold release comes 63 ns after the bias with the nominal models, but 0.023 to 0.115 us over 30 mismatch samples, and three samples (3, 23 and 26) pass 0.1 us. The slow samples do not have the highest rising thresholds (sample 23 rises at 1.554 V), so the time goes inside the comparator rather than into the smaller overdrive. The wake boost was then doubled to four units (xmw and xws at 2 um), and the release now comes 0.003 to 0.057 us after the bias over the same 30 samples.

## Thresholds read on a slow ramp

The first bench found the thresholds on a VIN ramp of 1/60 V/us over 66 us. The comparator's delay read the falling threshold about 9 mV low and the rising one 9 mV high, and one run took about a minute of CPU time, so the 90 samples took an hour and a half. The lockout bench now sweeps VIN in DC from 1.65 to 1.45 V and back, each point starting from the one before, so the thresholds carry no delay and a run takes a few seconds. The release and the hold run in their own short benches. On the DC sweep the falling threshold sat at 1.505 to 1.513 V with the nominal models, too close to 1.52 V for the samples, so xrt24 and its replica xqt24 were cut from 36 to 16 um, which lowers both thresholds by 10 mV.

## Fewer divider units

To save simulation time the 40 divider units and the 39 of the VREF copy were merged into seven long units each. The thresholds with the nominal models did not move, but over the 30 samples the falling threshold spread to 1.4785 to 1.5225 V, past both ends of its window, against 1.4835 to 1.5175 V with the short units. The kit gives every rppd instance its own mismatch, so a ratio of few long units spreads more than one of many short ones. The short units were kept. The CPU time of a regulator run had not changed measurably with the merge.

## Runs

These came from scratch decks of the wake, the supply ramp and a DC sweep of the trip point, built around the first benches/lockout.sp and not kept, at tt, ss_cold and ff_hot, and from `signoff sim signoff/ldo.toml lockout` and `lockout_wake` with 30 samples on the cells as they stood.
