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
     - The top level ties FBC to VOUT (see the note FVF buffer senses VOUT, not the divider tap) and FB to the divider tap. The loop bench reaches them through ``ldo_core``.
     - cells/ldo.sp; loop bench
   * - L1
     - An ideal current sink pulls VOUT to about -8 V in shutdown.
     - blocker
     - Every bench load is a kit NMOS sink mirrored from the bench current (the note Bench load sink copied the wrong current).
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
     - t_bias_us is timed to 90 % of the nominal current, which is IBAMP averaged over the last microsecond of the same run. A nominal outside 0.4 to 2 uA gives no time, so a core left at leakage fails. A copy of the bias block without its start-up device was simulated outside CI and gave no start-up time at any corner (the note Start-up bench without the start-up device).
     - startup bench, every corner, CI run; the hand run is in the note Start-up bench without the start-up device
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
     - The model bench prints undershoot_error_pct, the absolute error of the model's undershoot relative to the transistors'. Its unit tests give 30 for a model 30 % low and for one 30 % high, and both fail the row.
     - model bench at every corner, CI run; tests/test_model_bench.py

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
     - No row holds it. It is stated in README.md beside the results and in the datasheet's conditions of use.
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

Repairs at the corners
----------------------

The first cut was reviewed at the edges of its range, and each case below was repaired at its cause in the circuit. Figures marked CI run come from ``signoff run signoff/ldo.toml`` with the drawn error amplifier extracted and the other blocks on the schematic. Schematic runs were made with ``signoff sim signoff/ldo.toml BENCH --schematic`` on the same cells.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - D1
     - At ss, 85 C, 1.62 V and 5 mA the pass device ran in triode with GATE at 0.45 V, N2 at 1.11 V and N1 at 0.22 V, 37 mV above its cascode's source. psrr_10k_slow_hot read 22.5 dB, and psrr_10k at ss_cold 38.2 dB, where GATE sat at 0.42 V.
     - blocker
     - The pass device is 900 um (gate diode 225 um, N = 4 kept), Cc is 2.2 pF, and a standing current into GATE restores the light-load margin that the smaller Cc costs. psrr_10k reads 40.8 dB at ss_cold in the CI run. At ss, 85 C and 1.62 V N1 still sits near 0.25 V, and psrr_10k_slow_hot reads 29.1 dB after three recorded attempts (the note Second stage widened for headroom).
     - psrr_10k at every corner, CI run; project row psrr_10k_slow_hot, listed in signoff/pending
   * - D2, E3
     - Windup in dropout. A VIN ramp with EN high peaked at 1.341 V at ff_hot and a dip to 1.1 V peaked at 1.66 V at tt.
     - blocker
     - An overshoot boost acts on N1. A second lv pair compares FB with VREF, and only its current above a 3 uA threshold is mirrored into N1, so it is off in regulation, dropout and undershoot. wake_peak reads at most 1.274 V in the CI run. dip_peak reads 1.37 to 1.42 V after three recorded attempts (the note Overshoot boost, first versions), because the bias and the buffer are starved while VIN is 1.1 to 1.4 V.
     - wake_peak at every corner, CI run; project row dip_peak, listed in signoff/pending
   * - D3, E2
     - The release from 5 mA to 50 uA reached about 1.34 V at tt and 1.45 V at ss, 85 C, 1.62 V.
     - major
     - The standing current into GATE raises the drive chain's transconductance at light load to (I_pass + N I_pu)/(n UT), and the overshoot boost pulls N1 up once FB is about 21 mV above VREF. The new project row release_peak reads at most 1.280 V over 30 samples at ff_hot in the CI run (1.270 V at tt, 1.260 V at ss_cold).
     - project row release_peak, every corner, 30 samples at each, CI run
   * - D4
     - 49.0 deg at ff_hot and 50 uA left 4 deg for the parasitics of the drawn amplifier.
     - major
     - A 0.3 pF feed-forward capacitor across the upper divider string removes the 30 kOhm tap pole, and the standing current raises the split output pole. The schematic reads 51.3 deg at ff_hot and 50 uA, 0.7 deg short of the 52 deg target. The first drawing lost 7 deg at 2 mA to 19.5 fF between X and Y, so the layout routes X and Y apart (3.2 fF). The CI run reads 50.8 deg worst on the extracted amplifier.
     - phase_margin at every load, break and corner, CI run
   * - D5
     - 1.70 mA of ground current at 5 mA and tt.
     - minor
     - The iq bench prints ignd_5m_ua, and a stretch row prints it at every corner against a quarter of the load. The repairs kept N = 4 and M = 4, because a larger N lowers the gate pole at 50 uA, so it is still 1.68 mA at tt.
     - stretch row ground_current_full_load, CI run; the note Crossings
   * - E4
     - The start-up nominal was picked by temperature, so a working bias failed at ff with wcs resistors and a stalled one passed at ss with bcs.
     - major
     - The nominal is IBAMP over the last microsecond of the same run, held to 0.4 to 2 uA and required to be settled, in benches/startup.sp and benches/blocks/bias.sp, with unit tests for a known answer, a stall and a dead bias.
     - bias_startup at every corner, CI run; every crossing, the note Crossings
   * - E1
     - A linear input stage reads the undershoot about 27 % low at ss_cold, where the 2.8 uA tail gives only 0.80 of itself at the trough error, and a tanh on the second stage cannot follow xmcs from 5 to 310 uA.
     - major
     - The model's pair current is a tanh of the error bounded by the tail, fitted to a sweep of FB on the extracted amplifier with N1 held, and the common-source stage follows an EKV law fitted from half its lightest to 1.5 times its heaviest current. The model reads the undershoot 10.6, 5.6 and 12.8 % low at tt, ss_cold and ff_hot (the note Behavioural model), and its N1 swing is within 3 % of the transistors'.
     - model bench at every corner, CI run
   * - E5
     - The wire loads on nets between blocks must stay when the amplifier is drawn.
     - minor
     - The seven estimated loads stay in ``ldo_core``. The amplifier had no estimated loads of its own, so none were removed.
     - cells/ldo.sp in the CI run

Review of the corner repairs
----------------------------

The repairs above were reviewed by a reviewer who had no part in them, with simulations of the changed cells on the schematic. The cell sizes were then changed where the table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - F1
     - The loop bench's operating point at tt and 200 uA failed with 'timestep too small', so phase_margin had no value there.
     - blocker
     - The case did not recur with the final cells. The CI run gives all 14 values at every corner. A ``.nodeset`` of VOUT, FB and TAP made the operating point at tt fail, and one of VOUT alone made no difference, so the bench is unchanged.
     - loop bench at every corner, CI run
   * - F2
     - dip_peak reads 1.35 to 1.42 V.
     - blocker (project row)
     - Not fixed. Listed with its attempts.
     - project row dip_peak, signoff/pending
   * - F3
     - psrr_10k_slow_hot reads 28.4 dB.
     - blocker (project row)
     - Not fixed. Listed with its attempts.
     - project row psrr_10k_slow_hot, signoff/pending
   * - F4
     - psrr_10k at ss_cold leaves 0.55 dB of margin on the schematic.
     - major
     - Not widened. Rejection at 10 kHz follows gm1/Cc, and so does the margin at 50 uA, which has no more to give. The extracted amplifier reads 40.8 dB.
     - psrr_10k at every corner, CI run
   * - F5
     - The boost threshold at ss_cold and -40 C had 18.2 mV of margin over the regulated FB with a sigma of 5.3 mV over 30 samples, and a sample about 3.4 sigma out would set up a limit cycle at light load.
     - major
     - The threshold sink has its own 1 uA reference and 8 um by 4 um units (xotr, xotd, xoth), apart from BN. A 30-sample run of the same trip bench gave 16.9 mV with a sigma of 2.9 mV, 5.9 sigma.
     - release_peak with 30 samples at every corner, CI run; trip bench, schematic run outside CI
   * - F6
     - Wake at ss_cold took 1.82 us against 2 us (first cut 1.56 us).
     - major
     - The standing-current device (80 um by 2 um) and the five-unit boost tail tripled the gate area on IBIAS, which the 1 uA bias must discharge before the tail conducts. xmpu is now 13 um by 0.5 um. wake_time reads 1.56 us at ss_cold in the CI run.
     - wake_time at every corner and wake_time_slow_cold_high_supply, CI run
   * - F7
     - 50.7 deg at ff_hot and 50 uA on the schematic against the 52 deg target.
     - major
     - Not reached (see D4). The extracted amplifier reads 50.8 deg.
     - phase_margin, CI run
   * - F8
     - Ground current at 50 uA was 76.96 uA at tt against 80 uA.
     - minor
     - The budget table of the plan no longer holds. The standing current and what xmno takes for it cost about 25 uA, and the divider returns 10 uA. The CI run reads 77.9 uA.
     - ground_current at tt, CI run
   * - F9
     - A release from 5 mA to 50 uA in 100 ns peaked at 1.36 V at tt and 1.50 V at ss with 85 C, on the reviewed cells.
     - minor
     - No row asks for a faster edge than 1 us. On the present cells a 100 ns edge pulls VOUT down by 0.94 V and the release peaks at 1.41 V at tt (1.04 V and 1.54 V at ss with 85 C and 1.62 V). Edges of 1 us or slower are a condition of use in README.md and the datasheet.
     - loadstep_fast in benches/datasheet.toml at tt and at ss_cold with 85 C, outside CI
   * - F10
     - The comment on the boost said about 25 mV at FB at tt, where 20.8 mV was measured.
     - minor
     - The comment now gives 21 mV at tt and 17 mV at -40 C.
     - cells/error_amp.sp

Review of the model, the faults and the datasheet
-------------------------------------------------

The model, its bench and tests, the planted circuit faults, the duty-cycle record and the datasheet were reviewed by a reviewer who had no part in them, who reran the model bench at the three corners, applied mutations to copies of the model and its scripts, and recomputed the record from its waveforms. The fixes below were made before the CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - G1
     - Nothing in CI showed a planted circuit fault moving a figure of the model. The half-width pass device moved only the printed isp_ma.
     - major
     - The bench prints mirror_ratio, the fitted pass current over the gate-diode current at 5 mA, and ``make model-check`` holds it to the design's N = 4 within 12.5 % at tt. A second fault entry runs it on the same patch, where it reads 1.92.
     - faults check, CI run; tests/test_model_check.py
   * - G2
     - An ngspice analysis that failed with "Timestep too small" or "aborted" and exit code 0 passed the bench's check, and a DC sweep cut short went into the fits.
     - major
     - The bench fails on those messages, and every DC sweep must run from its first to its last point.
     - tests/test_model_bench.py
   * - G3
     - A model sitting at 0.90 V with a 110 mV undershoot against transistors with 121 mV passed the row at 9 %.
     - major
     - Both step runs must hold VOUT in the regulating window before the step.
     - tests/test_model_bench.py
   * - G4
     - Mutations of the model's laws (kvin, lambda, the reverse slope, the gate diode) and of the bench (argument order, c1, cc, gout1, the N1 probe) passed the tests.
     - major
     - The tests run the compiled model at DC and hold its currents and voltages to the Python laws, check N1 against a driven VOUT in AC, and give every fitting step a known answer. Each of those mutations now fails a test.
     - tests/test_model_bench.py
   * - G5
     - A factor of 2 in the record's overhead or delivered charge passed its tests.
     - minor
     - Both have known answers in the summary test.
     - tests/test_records.py
   * - G6
     - en_width and goff kept their defaults, the fit window assumed 120 kOhm, and negative fits were clipped to zero.
     - minor
     - en_width comes from the EN sweep and goff from the shutdown point with N1 50 mV below VIN. The window uses the measured divider. The clipping stays, and the tests would catch a sign error behind it.
     - tests/test_model_bench.py
   * - G7
     - The first lines of the pass device patch spoke of half the fingers, where the patch halves the width, the fingers and the junction areas.
     - minor
     - The patch's first lines say what it changes.
     - tests/faults/pass_device_half_width.patch
   * - G8
     - Documents cited other notes by file name, gave figures from runs that were not kept, gave the 100 ns release figure of earlier cells, and said that CI runs the short bench, which signoff skips because no row uses it.
     - minor
     - Notes are cited by title. The unkept figures are removed. The 100 ns edge was rerun on the present cells with a committed deck. The short bench moved to the datasheet configuration.
     - the datasheet; benches/datasheet.toml

Review of the specification as built and third round: drive chain and current limit
-----------------------------------------------------------------------------------

The review of the specification as built, and the third round on the revised plan, found these cases in the drive chain and the missing current limit. "CI run" now holds the extracted error amplifier with the other blocks on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - K1
     - The drive chain spent 1.66 to 1.73 mA at 5 mA, a third of the load, and 77.9 of the 80 uA at 50 uA and tt.
     - major
     - A second gate diode, capped near 90 uA, lets the mirror ratio rise from 3.2 at light load to near 14 at full load (the note Drive chain, second version). 0.63 to 0.70 mA at 5 mA, 70.6 uA at 50 uA.
     - ground_current_full_load (at most 800 uA, every corner) and ground_current, CI run
   * - H1
     - A higher mirror ratio alone lowers the gate pole at every load, and N near 14 leaves about 4 dB of gain margin.
     - major
     - The ratio rises only where xmdl's conductance can afford it, and xmcs was narrowed so that the inner crossover stays near 45 MHz at full load. N = 12 alone read 19 deg and 2 dB on the schematic (the note Mirror ratio raised alone).
     - phase_margin and gain_margin at seven loads and two breaks, every corner, CI run
   * - K3
     - Gain margin 4.9 to 7.1 dB at ff_hot, from a second crossing near 100 MHz.
     - major
     - The crossing was the FVF buffer's own loop ringing. The follower now carries more current than the shunt device, with half of the second-stage current tracked into it (the note FVF buffer loop underdamped). 12.8 dB at worst.
     - gain_margin, CI run
   * - D1
     - At ss, 85 C, 1.62 V and 5 mA N1 sat 37 mV above its cascode's source, and the supply rejection at 10 kHz was 29.1 dB.
     - blocker
     - xmcs carries about 100 uA at 5 mA instead of 320 uA, so N1 sits at 0.47 V there. 40.9 dB.
     - psrr_10k_slow_hot, CI run
   * - K4
     - A dip of VIN to 1.1 V for 4 us with EN high peaked at 1.37 to 1.42 V.
     - major
     - Not closed at its cause yet, which is the under-voltage lockout of the next step. The damped buffer no longer lets X fall far in the dip, and the peak now reads 1.296 to 1.317 V, within 3 mV of the limit at ff_hot.
     - dip_peak, CI run
   * - K2
     - VOUT shorted draws 12.5 to 25.5 mA from VIN at the three corners, because nothing limits the pass current.
     - major
     - The current limit pulls N1 towards VIN once a replica of the pass device, held at its drain voltage, carries more than VREF over 22 kOhm of rppd (the note Current limit). The short carries 11.5 to 12.7 mA and draws 12.7 to 14.0 mA from VIN.
     - short_current (at most 15 mA) and current_limit (at least 7.5 mA), every corner, CI run; tests/test_measure.py
   * - H2
     - A clamp from the beta multiplier's current spreads by 1.84 over corners and cannot fit a 7.5 mA knee at ss_cold and a 15 mA short at ff_hot.
     - major
     - The threshold is VREF across rppd, which spreads mainly with the sheet resistance. The knee reads 10.35 to 10.65 mA.
     - current_limit, CI run; benches/blocks/current_limit.sp for the loop gain in the short
   * - K5
     - The overshoot boost switched on and off around its threshold during a 1 us release edge, with 23 to 35 mV of ripple near 5 MHz.
     - minor
     - The damped FVF buffer (K3) now carries N1 up through the edge, and the ripple during the edge is under 3 mV at every corner. The boost still acts after the edge. Its loop gain while it conducts (H3) is not changed here and belongs with the anti-windup.
     - the load-step curve of the datasheet (``make datasheet-runs``, outside CI); no row yet
   * - K6
     - The datasheet called figures "extracted" where only the error amplifier is extracted and signoff labels them "on the schematic".
     - minor
     - The Source column of the datasheet reads "amplifier extracted", and README and the datasheet say that the other blocks are on the schematic.
     - the datasheet and README
   * - K8
     - The model bench did not delete a deck's outputs before its run, so a stale file could stand in for a failed run, and no test held the fitted card to the parameters of the model.
     - minor
     - Every deck's ``wrdata`` files are deleted before it runs, and the card must set every parameter that ``model/ldo.va`` declares and nothing else, or the bench fails.
     - tests/test_model_bench.py; model bench at every corner, CI run
   * - N1
     - With the capped diode, a supply ramp with EN high peaked at 1.54 V at ss_cold, because the amplifier ran unbiased while VIN rose.
     - major
     - A bias-good hold keeps N1 and Y at VIN until BN shows the bias running (the note Wake from a supply ramp with the capped gate diode). 1.22 V.
     - wake_peak, CI run
   * - N2
     - The loop bench's operating point failed at tt after the change.
     - minor
     - A nodeset on VOUT in the AC benches and a 1e13 Ohm shunt on every node (the note Loop bench operating point at tt).
     - loop and psrr benches, CI run

Brown-out, shorts and release
-----------------------------

The review of the drive chain's second version as built, and of the revised brown-out plan, found these cases. The fixes are described in the note Brown-out, shorts and release. "CI run" holds the extracted error amplifier with the other blocks on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - H3
     - The overshoot boost adds about twelve times gm1 of loop gain while it conducts, which rang near 5 MHz after a 1 us release.
     - major
     - The boost's output mirror is 1:2 instead of 20:1, at most about 0.9 uA. The plain loop already holds the release near 1.26 V. With the boost held on by a DC sink on N1, the gain margin is at least 12.8 dB (the notes Overshoot boost with a 20:1 output mirror and Release path with a 1:1 output mirror).
     - release_ripple, release_peak (30 samples) and gain_margin_release_path (loop_release bench), CI run
   * - H4
     - A falling threshold allowed down to 1.40 V leaves a band of dropout with starved bias, and hysteresis from the bias lifts the rising threshold past 1.60 V.
     - major
     - The thresholds come from an rppd ratio of VIN against VREF, and the hysteresis from a switched unit of that ratio. They are read by a DC sweep of the lockout with the bias block.
     - lockout_falling, lockout_rising (30 samples at every corner), lockout_hysteresis, CI run
   * - H5
     - A biased lockout is blind at 1.1 V, where the bias sits near 0.2 V.
     - major
     - The release node is pulled up only by a mirror of the comparator's current and held down by a bias-free sink, and RUN's pull-up conducts only once VIN is a threshold above VREF, so no bias means locked.
     - lockout_hold (1.1 V and a 10 us supply ramp), dip_peak, CI run
   * - K4
     - A dip of VIN to 1.1 V for 4 us with EN high peaked at 1.37 to 1.42 V.
     - major
     - Closed at its cause: the lockout locks near 1.50 V, empties the soft start and holds the pass gate and N1 at VIN, and the return is a wake. The peak is now the settled output.
     - dip_peak, CI run
   * - K5
     - 23 to 35 mV of ripple near 5 MHz on a 1 us release.
     - minor
     - As H3. The ripple is measured from the first trough after the first peak, because the fall from the first peak is the release itself (the note Release ripple measured from the first peak).
     - release_ripple, CI run
   * - S1
     - Removing a 1 Ohm short over 1 us peaked at 1.32 to 1.38 V, because N1 wound to 0.10 V where the drive chain saturates before the limit.
     - major
     - The current limit also clamps N1 where xmno leaves saturation, sensed in a small copy of the second stage (the note Saturation clamp replica ratio).
     - short_recovery, short_recovery_at_once (stretch), CI run
   * - S2
     - On a supply ramp with EN high, VOUT rose unregulated to 1.2 V and then fell to 0.88 V when the bias started.
     - major
     - While locked, the soft start is empty, the pass gate and N1 are at VIN and the wake boost is off, and the release comes once VIN is past the rising threshold and the bias runs.
     - wake_supply_droop, wake_peak, CI run
   * - S3
     - The loop bench's operating point needed the transient fallback at four of seven loads and failed at two.
     - minor
     - Every named net gets a nodeset from a settled wake, and each load starts from the one before. The lists are written by ``scripts/nodesets.py``. A hold on the current limit's output mirror (xlk) removes the last failure at -40 C (the notes Loop bench operating point and Hold on the current limit's output mirror).
     - loop bench at 12 loads, psrr and loop_release benches; their post refuses a transient operating point; tests/test_nodesets.py
   * - S5
     - CI took 22 minutes on 8 cores, 64 % of it in vout_accuracy.
     - minor
     - The dc bench prints every 50 ns instead of 2 ns, with VOUT unchanged within 0.0001 mV at 24 points and 6 samples, and every deck runs ngspice on one thread (the note ngspice threads in the system testbenches).
     - the CI run's time in README
   * - W1
     - A RAMP tracker acts through every wake.
     - blocker
     - No tracker is built. The lockout empties the soft start, and the clamp of S1 stops the windup at N1 itself.
     - wake_time, wake_time_full_load, CI run
   * - W2
     - Moving RAMP does not unwind N1.
     - blocker
     - As S1.
     - short_recovery, CI run
   * - W3
     - Cutting the overshoot boost leaves the 1 us release with nothing.
     - major
     - The boost is kept at a stable gain (H3). The plain loop gives 1.26 V and the boost adds no ripple.
     - release_peak (30 samples), release_ripple, gain_margin_release_path, CI run
   * - W4
     - The lockout's release decision can spend the ss_cold wake margin.
     - major
     - The comparator has its own 0.25 uA bias output, four more tail units for 0.5 us after EN and cross-coupled loads, and VREF reaches it through a copy of the tap's divider (the note Lockout: attempts after the first cut).
     - lockout_release (30 samples at ss_cold), wake_time, CI run
   * - W5
     - The shallow dip can trip the lockout.
     - minor
     - The falling threshold is centred near 1.50 V. The dip to 1.52 V at 5 mA first sagged 49 mV at ff_hot on its falling edge, which the supply feedforward removes (the note Output sag on a fast supply fall).
     - dip_shallow, lockout_falling, CI run
   * - W6
     - The documents gave loop, wake and dip figures without their load sink, shutdown state and VIN edges.
     - minor
     - The rows and the conditions of use name them.
     - README, datasheet
