Design review
=============

The plan was reviewed before any circuit work, by reviewers who had no part in it, and again by a second reading of the plan and the specification. Every finding below was worked as a concrete case. The table keeps the failing case, its severity, the fix or the reason for none, and the bench, corner and run that covers it. "CI run" means ``signoff run signoff/ldo.toml`` as ``.ci/run`` calls it, on the schematic at tt, ss_cold and ff_hot.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - P1
     - An internally compensated amplifier leaves the 50 pF output pole near 45 kHz at 50 uA, so 45 deg of margin allows only about 10 dB of loop gain at 10 kHz.
     - blocker
     - Miller action from the output into N1, so the output pole splits away.
     - loop and psrr benches, every corner, CI run
   * - O1
     - Cc injected at a low-impedance folding node gives a local loop that crosses near 90 MHz, past the pass-gate pole.
     - blocker
     - Cc enters N1 itself. The second stage is a common-source PMOS into an NMOS mirror (M = 4), so the path from N1 to VOUT inverts.
     - loop bench, VOUT break, seven loads, every corner, CI run
   * - O2
     - A break at the input alone hides an unstable local loop.
     - major
     - pm_deg is printed for the VOUT break and the FB break at every load, and the row holds the worse.
     - loop bench, CI run
   * - O3
     - With N near 8 the gate pole and the split output pole at 50 uA cannot both clear the crossover.
     - major
     - N = 4. The divider was raised to 20 uA so that the pass device carries 70 uA at the lightest load.
     - loop bench at 50 uA, every corner; iq bench at tt; CI run
   * - O4
     - FBC had no source.
     - minor
     - The top level ties FBC to VOUT (see fvf_sense_point.md) and FB to the divider tap. The loop bench reaches them through ``ldo_core``.
     - cells/ldo.sp; loop bench
   * - L1
     - An ideal current sink pulls VOUT to about -8 V in shutdown.
     - blocker
     - Every bench load is a kit NMOS sink mirrored from the bench current (failure_bench_load_sink.md).
     - shutdown, wake and function benches, CI run
   * - L2
     - The NMOS FVF is cut off early in the wake ramp, and its inner node rises to VIN.
     - blocker
     - Every device of the buffer is sg13_hv. In shutdown X is held at VSS and N1 at VIN, so Cc starts charged and X can only rise while the buffer comes into range. No switch is used. The locked lv_stress row holds every lv terminal pair.
     - wake bench and stress bench, every corner, CI run
   * - L3
     - An RC soft-start runs ahead of a slow bias.
     - major
     - The ramp is charged only by a copy of the bias current, feeds a PMOS input beside the VREF input, and is clamped one lv Vsg above VREF.
     - wake bench (EN and VIN ramp), every corner, CI run
   * - L4
     - A start-up time measured against the run's own final current passes a core that never starts.
     - minor
     - t_bias_us is timed to 90 % of the nominal current, which is IBAMP averaged over the last microsecond of the same run. A nominal outside 0.4 to 2 uA gives no time, so a core left at leakage fails. A copy of the bias block without its start-up device was simulated outside CI and gave no start-up time at any corner (bias_startup_check.md).
     - startup bench, every corner, CI run; the hand run is in bias_startup_check.md
   * - B1
     - With N = 8 the pass-gate pole at ff_hot falls below what the output pole needs.
     - blocker
     - N = 4, as O3.
     - loop bench at ff_hot, CI run
   * - B2
     - The split output pole bounds the crossover near 2 MHz.
     - major
     - 20 uA divider. The outer loop (FB break) crosses over near 1.6 MHz at tt.
     - loop and psrr benches, every corner, CI run
   * - B3
     - The pass device sized at the wrong corner leaves saturation at 5 mA.
     - major
     - 600 um pass device, sized at ss, 85 C, 1.62 V and 1.236 V out with margin for gain.
     - dc bench through vout_accuracy, CI run
   * - B4
     - No row saw the local loop.
     - major
     - As O2.
     - loop bench, CI run
   * - B5
     - Kind models cannot check a drawn amplifier.
     - major
     - Not done yet. The drawn error amplifier gets its own configuration of kind analog and ``ldo`` its layout key when it is drawn.
     - listed in signoff/pending

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - At 5 mA the loop through Cc crosses over near 40 MHz, beyond the poles of a buffer with fixed bias. The first cut read 3 deg at the VOUT break.
     - blocker
     - The buffer's follower and shunt currents each gain a copy of the second-stage current, so the buffer poles track the load. Sensing VOUT instead of the tap also removes the tap pole from the Cc loop.
     - loop bench at 5 mA, every corner, CI run (locked phase_margin row)
   * - R2
     - Supply rejection at 10 kHz is loop gain less 6 dB when the buffer senses the tap, which misses 40 dB at ss_cold.
     - major
     - The buffer senses VOUT, so rejection follows the loop gain. The row still misses at ss_cold (38.2 dB), where the bias current is 30 % low and N1 is short of headroom at 5 mA.
     - psrr bench, every corner, CI run; listed in signoff/pending
   * - R3
     - A start-up switch from the buffer output to FBC, gated by the buffer's own node, shorts FB to ground and latches VOUT at VIN.
     - blocker
     - No such switch is built. The buffer's out-of-range state at wake is covered by holding X at VSS in shutdown (L2).
     - wake bench, every corner, CI run
   * - R4
     - No bench drives EN at the levels that the port promises, and no corner combines slow NMOS with 1.98 V.
     - major
     - EN is driven at 0.3 V and 1.0 V in the wake, function, iq, shutdown and stress benches. A project row runs the wake bench at ss_cold with 1.98 V in.
     - project row wake_time_slow_cold_high_supply, CI run
   * - R5
     - A signed model error passes a model that underestimates the undershoot by any amount.
     - major
     - Not built yet. The model's figure must be the absolute relative error, and its test must use a model that is too low and one that is too high.
     - listed in signoff/pending

Review of the changes made in the first cut
-------------------------------------------

The changes of the first transistor-level cut (the buffer senses VOUT, the lv input pair with the clamped ramp, the new shutdown switches, the wake boost, the load-tracking buffer bias, M = 4, a 60 kOhm divider) were reviewed by a reviewer who had no part in them, with simulations of the cells as they stood.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - C1
     - At ss, 85 C and 1.62 V with 5 mA the N1 cascode has 37 mV across it against a 152 mV saturation voltage, and the buffer's follower source has 16 mV. Supply rejection at 10 kHz falls to 22.6 dB and the low-frequency loop gain to 39.5 dB.
     - major
     - Not fixed yet. The crossing is kept as a project row.
     - project row psrr_10k_slow_hot (ss_cold with 85 C), CI run; listed in signoff/pending
   * - C2
     - VIN dips from 1.8 V to 1.1 V for 4 us with EN high and 1 mA. N1 winds down to VSS in dropout and VOUT peaks at 1.62 V at tt when VIN returns.
     - major
     - Not fixed yet. The amplifier needs an anti-windup path or a soft-start that re-arms in dropout. The case is kept as a project row.
     - dip bench, project row dip_peak, every corner, CI run; listed in signoff/pending
   * - C3
     - The release from 5 mA to 50 uA overshoots to 1.33 V at tt and 1.34 V at ss_cold.
     - minor
     - No row holds it. It is stated in README.md beside the results and will go into the datasheet.
     - loadstep bench, overshoot_mv, CI run
   * - C4
     - At ff_hot and 50 uA the wake boost leaked 161 nA in regulation, which cut the low-frequency loop gain to 50.7 dB and moved VOUT by 6 mV over the supply range.
     - minor
     - A series PMOS gated by VOUT now closes the boost path once VOUT is within a threshold of N1, so the boost no longer leaks in regulation (no VOUT change at ff_hot and 50 uA when the path is removed). A first version gated by RAMP closed the leak too, and the phase margin at ff_hot and 50 uA then fell from 50.5 to 47.3 deg, so Cc went from 2.4 to 2.65 pF. With the VOUT gate and the larger Cc the CI run reads 49.0 deg there.
     - loop bench, every corner, CI run
   * - C5
     - A high-impedance VREF (1 GOhm to 0 V) is bootstrapped by the input pair to about 1.1 V after EN, VOUT runs to 1.78 V and the lv ramp clamp sees 1.58 V.
     - minor
     - VREF must be driven at DC through at most the 10 kOhm the benches use. This is a condition of use, stated in README.md.
     - none; a condition of use
