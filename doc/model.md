# Behavioural model

`model/ldo.va` is a Verilog-A model of the whole regulator with the ports of `ldo` (VIN, VSS, EN, VREF, VOUT). It is compiled by OpenVAF (`make model`, into `build/model/ldo.osdi`) and loaded through `[spice] osdi` in `signoff/ldo.toml`. It is written as the loop's equations and uses only continuous-time operators (`ddt`, `tanh`, `exp`, `ln`), because OpenVAF compiles `cross`, `timer`, `transition`, `idtmod` and `absdelay` wrongly. It carries the records that are too long for transistors, such as the duty cycle in the datasheet.

## Equations

The error at the input pair is

    error = ratio * V(VOUT) - min(V(VREF), V(ramp)) - vos

where the soft minimum (rounded over about 1 mV) stands for the VREF and RAMP gates in parallel on one side of the pair. The pair and the folded cascode deliver into N1 a current bounded by the tail, with the overshoot boost above its threshold:

    i_n1 = itail * tanh(error / vlin) - gout1 * (V(n1) - vn1_fit) + i_boost(error)
    i_boost = iboost * relu((1 + tanh(error / sboost)) / 2 - fboost) / (1 - fboost)

N1 carries its own capacitance and the Miller current of Cc through the FVF buffer from VOUT. The buffer's follower carries a copy of the second stage's current, so its output falls as that current rises:

    c1 * dV(n1)/dt + cc * d(V(n1) - V(VOUT) + xs * ln(1 + i_sink / ix))/dt = i_n1

The common-source stage and the NMOS mirror sink from GATE a current with an EKV law of the stage's Vsg. The gate diode xmdl, the second diode xmdb up to its cap and the standing current xmpu feed GATE from VIN:

    i_sink = is2 * F(VIN - V(n1) - vt2, vs2),            F(x, s) = ln^2(1 + exp(x / s))
    i_diode = isd * F(VIN - V(gate) - vtd, vsd)
    cg * dV(VIN, gate)/dt = i_diode + capped(rb * i_diode, icap) + ipu - i_sink
    capped(i, c) = i / (1 + (i / c)^4)^(1/4)

The pass device follows the EKV law forward less reverse, with a fitted power `bp` in place of the square and with its output conductance, and the output sees the divider:

    i_pass = isp * [G(vsg - vtp) - G(vsg - vtp - n * vsd_pass)] * (1 + lambda * (vsd_pass - vds_fit))
    G(x) = ln^bp(1 + exp(x / vsp)),   n = vsp / (2 UT)
    C_bench * dV(VOUT)/dt = i_pass - V(VOUT) / rdiv - cout * dV(VOUT)/dt - i_load

The current limit compares the sense voltage of the pass device's replica with VREF. The drain hold keeps the replica at the pass device's drain voltage, so the sense voltage is the pass current times the sense resistor over the replica ratio, `rlim`. Its comparator puts a current into N1 from VIN, against the first stage's pull-down:

    i_limit = ilim * (1 + tanh((rlim * i_pass - V(VREF)) / slim)) / 2

In a short the first stage pulls N1 down with its whole tail, so the pass current settles where `i_limit` equals `itail`.

The input current is `i_pass` plus the gate node's feed `i_diode + capped(...) + ipu`, plus `on * (iq + kvin * i_sink) + ioff`, where `kvin` is the stage's own current per unit of sink current. EN sets `on = (1 + tanh((V(EN) - en_trip) / en_width)) / 2`, the shutdown switches pull N1 and GATE to VIN when `on` is low, and the ramp rises at `ramp_rate` to `ramp_top` while `on` is high.

## Fit

Every parameter comes from block runs at the corner, made by `scripts/model_bench.py` as the command bench `model`. It includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the error amplifier is the extracted layout, and instantiates `ldo_core` with FB, VOUT and the pass drain driven by sources. N1 (`xcore.xamp.n1`) and GATE (`xcore.gate`) are held from outside, which opens the loop at both stages.

| Parameters | Block run | Fitted over |
|---|---|---|
| isp, vtp, vsp, bp | GATE swept with the drain at 1.2 V | half the 50 uA to 1.5 times the 5 mA pass current, with the measured divider current |
| lambda | the same sweep with the drain at 1.1 V | the 5 mA point |
| isd, vtd, vsd, rb, icap, ipu | the current into the held GATE, N1 at VIN | the gate current from the lightest to the heaviest load, same margins |
| is2, vt2, vs2, kvin | N1 swept with GATE held at the pass current of about 0.55 mA | half the lightest to 1.5 times the heaviest sink current |
| xs, ix | X in the same sweep, referred to VOUT by the buffer's gain dX/dVOUT at 1 MHz | the same sink currents |
| itail, vlin, vos | FB swept from 0.4 to 0.8 V with N1 held at VIN/2 | errors up to +15 mV, below the boost |
| gout1 | the FB sweep again with N1 0.1 V higher | errors within 10 mV |
| iboost, sboost, fboost | what the tanh leaves of the same sweep | the whole sweep |
| ilim, rlim, slim | the current into N1 as GATE is swept with VOUT, the pass drain and FB at VSS, less its value with the pass device off | up to 4 times the heaviest pass current |
| c1, cc, cg, cout | 1 MHz admittances at the held nodes, c1 less the part of Cc that the buffer shift carries with N1 | |
| en_trip, en_width | EN swept from 0 to VIN, ENI at 10, 50 and 90 % of VIN | |
| ramp_rate, ramp_top | a 6 us ramp from EN | 20 to 80 % of the final level |
| iq, ratio, rdiv | the operating point with N1 at VIN | |
| ioff, goff | the shutdown point, and again with N1 50 mV below VIN | |

The limit is fitted in the short, because the current into a short is the figure it must give. There the replica's drain sits 0.75 to 0.92 V above the pass device's. The bench fits the limit a second time with VOUT and the pass drain at 1.2 V and prints that `rlim` as `rlim_regulating_ohm`. It lies within 1.2 % of the short's at every corner, so the drain hold keeps the replica in step and the model leaves it out.

The fits minimise the relative error on a narrowing grid of the threshold and slope, which a simplex then polishes, with the scale in closed form. The power of the pass law is searched from 1.5 to 3. It comes out at 2.15 to 2.2, and it brings the pass law from 1 % to under 0.4 % rms, which matters because the undershoot integrates the difference between the load and the pass current. The gate node's fit adds a scan of the knee of the capped diode, with the two diodes' scales and the standing current by least squares at each knee. The cap of xmdb is soft, so the fitted rb and icap follow the measured gate current rather than the drawn 217 over 64 um and about 90 uA. The bench also prints `mirror_ratio`, the fitted pass current over both gate diodes' current at 5 mA, which is 11 for the drawn cells at tt. `make model-check` holds it to 11 within 12.5 % at tt, and a planted fault that halves the pass device must fail there (it reads 5.9). The bench then runs `benches/loadstep.sp` twice, once on the transistors and once with the model in place of `xdut`, and prints the absolute relative error of the undershoot, both undershoots, the swing of N1 in both and the main parameters. It also runs `benches/short.sp` on both, each in a folder of its own, and prints the current into the short and from VIN with the relative error of the former. Each deck's outputs are deleted before it runs, and the card must set every parameter that `model/ldo.va` declares and nothing else, or the bench fails.

## Agreement

Figures from `signoff run signoff/ldo.toml` as `.ci/run` calls it, extracted error amplifier:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| undershoot_error_pct (limit 20 %) | 14.5 | 12.6 | 15.4 |
| undershoot, transistors (mV) | 67.9 | 63.2 | 68.8 |
| undershoot, model (mV) | 77.7 | 71.2 | 79.4 |
| N1 swing, transistors (mV) | 379 | 346 | 410 |
| N1 swing, model (mV) | 369 | 335 | 401 |
| itail (uA) | 3.85 | 2.58 | 5.42 |
| vlin (mV) | 77.5 | 54.5 | 101.5 |
| cc (pF) | 1.67 | 1.94 | 1.46 |
| c1 (pF) | 0.92 | 0.82 | 0.98 |
| cg (pF) | 2.26 | 2.35 | 2.21 |
| xs (mV) | 24.7 | 19.1 | 29.6 |
| is2 (uA), vt2 (V) | 3.14, 0.612 | 3.73, 0.743 | 0.013, 0.483 |
| isp (mA), vtp (V), bp | 0.078, 0.549, 2.20 | 0.059, 0.684, 2.15 | 0.106, 0.421, 2.20 |
| mirror_ratio | 10.98 | 11.25 | 10.48 |
| rms error of the sink and pass fits (%) | 0.84, 0.17 | 0.79, 0.39 | 0.78, 0.13 |
| short_error_pct (project row model_short_current, limit 10 %) | 0.46 | 0.02 | 0.79 |
| current into the short, transistors (mA) | 11.87 | 11.47 | 12.67 |
| current into the short, model (mA) | 11.92 | 11.46 | 12.77 |
| current from VIN in the short, transistors (mA) | 13.12 | 12.66 | 14.03 |
| current from VIN in the short, model (mA) | 13.10 | 12.51 | 14.10 |
| ilim (uA) | 6.68 | 3.58 | 10.50 |
| rlim (Ohm), in the short and with the drains at 1.2 V | 51.31, 51.58 | 54.99, 54.35 | 47.18, 47.77 |
| slim (mV) | 83.1 | 66.8 | 98.0 |
| rms error of the limit fit, of ilim (%) | 0.11 | 0.10 | 0.15 |

In the short the model's first stage pulls N1 down with its whole tail (itail), and the limit settles where its output meets it. ilim exceeds itail at every corner, by 1.0 uA at ss_cold, which is where the limit has least to spare.

The tanh bends within the undershoot. At ss_cold the trough error at FB is about 32 mV against a vlin of 54.5 mV, so the pair gives about 0.53 of its tail where a linear stage would give 0.58.

## Limits

- The model reads the undershoot 13 to 15 % high at every corner. It leaves out the N2 mirror pole and treats the FVF buffer as a follower whose transfer is the measured Miller capacitance, shifted by the fitted log law of the second stage's current. With the first drive chain it read 6 to 13 % low (the note Model after the drive chain's second version).
- ix fits at under 0.1 uA, far below the sink currents of the fit, so the shift is in effect a pure logarithm of the sink current over the fitted range.
- The wake boost (xmk1 to xmk3) is not modelled, so N1 falls from VIN on the tail current alone and the model wakes later than the transistors (1.07 against 0.74 us in the duty-cycle record at tt).
- The pass device's triode region comes from the EKV reverse term with the fitted slope, and was not fitted at low drain voltage, so dropout figures should come from the transistors.
- The limit's comparator and mirrors are taken as instantaneous, and the model has no drain hold, so the pass current's peak in the first tenths of a microsecond of a short is not a figure of the model.
- There is no mismatch and no noise in the model. The shutdown current is the leakage of the DC shutdown point.
- The model needs `reltol=1e-4`, which every configuration sets. At ngspice's default of 1e-3 its operating point stopped with the pass current 0.5 % short of the load in a unit test, and at 1e-4 the error was below 0.01 %.
