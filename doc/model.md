# Behavioural model

`model/ldo.va` is a Verilog-A model of the whole regulator with the ports of `ldo` (VIN, VSS, EN, VREF, VOUT). It is compiled by OpenVAF (`make model`, into `build/model/ldo.osdi`) and loaded through `[spice] osdi` in `signoff/ldo.toml`. It is written as the loop's equations and uses only continuous-time operators (`ddt`, `tanh`, `exp`, `ln`), because OpenVAF compiles `cross`, `timer`, `transition`, `idtmod` and `absdelay` wrongly. It carries the records that are too long for transistors, such as the duty cycle in the datasheet.

## Equations

The error at the input pair is

    error = ratio * V(VOUT) - min(V(VREF), V(ramp)) - vos

where the soft minimum stands for the VREF and RAMP gates in parallel on one side of the pair. The pair and the folded cascode deliver into N1 a current bounded by the tail, with the overshoot boost above its threshold:

    i_n1 = itail * tanh(error / vlin) - gout1 * (V(n1) - vn1_fit) + i_boost(error)
    i_boost = iboost * relu((1 + tanh(error / sboost)) / 2 - fboost) / (1 - fboost)

N1 carries its own capacitance and the Miller current of Cc through the FVF buffer from VOUT:

    c1 * dV(n1)/dt + cc * d(V(n1) - V(VOUT))/dt = i_n1

The common-source stage and the NMOS mirror sink from GATE a current with an EKV law of the stage's Vsg, and the gate diode with the standing current xmpu feed GATE from VIN:

    i_sink = is2 * F(VIN - V(n1) - vt2, vs2),            F(x, s) = ln^2(1 + exp(x / s))
    cg * dV(VIN, gate)/dt = isd * F(VIN - V(gate) - vtd, vsd) + ipu - i_sink

The pass device follows the EKV law forward less reverse, with its output conductance, and the output sees the divider:

    i_pass = isp * [F(vsg - vtp, vsp) - F(vsg - vtp - n * vsd_pass, vsp)] * (1 + lambda * (vsd_pass - vds_fit)),   n = vsp / (2 UT)
    C_bench * dV(VOUT)/dt = i_pass - V(VOUT) / rdiv - cout * dV(VOUT)/dt - i_load

The input current is `i_pass + isd * F(...) + ipu + on * (iq + kvin * i_sink) + ioff`, where `kvin` is the stage's own current per unit of sink current. EN sets `on = (1 + tanh((V(EN) - en_trip) / en_width)) / 2`, the shutdown switches pull N1 and GATE to VIN when `on` is low, and the ramp rises at `ramp_rate` to `ramp_top` while `on` is high.

## Fit

Every parameter comes from block runs at the corner, made by `scripts/model_bench.py` as the command bench `model`. It includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the error amplifier is the extracted layout, and instantiates `ldo_core` with FB, VOUT and the pass drain driven by sources. N1 (`xcore.xamp.n1`) and GATE (`xcore.gate`) are held from outside, which opens the loop at both stages.

| Parameters | Block run | Fitted over |
|---|---|---|
| isp, vtp, vsp | GATE swept with the drain at 1.2 V | half the 50 uA to 1.5 times the 5 mA pass current, with the divider's 10 uA |
| lambda | the same sweep with the drain at 1.1 V | the 5 mA point |
| isd, vtd, vsd, ipu | the current into the held GATE, N1 at VIN | the gate current from the lightest to the heaviest load, same margins |
| is2, vt2, vs2, kvin | N1 swept with GATE held at the pass current of about 0.55 mA | half the lightest to 1.5 times the heaviest sink current, which covers the 5 to 310 uA of xmcs |
| itail, vlin, vos | FB swept from 0.4 to 0.8 V with N1 held at VIN/2 | errors up to +20 mV, below the boost |
| gout1 | the FB sweep again with N1 0.1 V higher | errors within 10 mV |
| iboost, sboost, fboost | what the tanh leaves of the same sweep | the whole sweep |
| c1, cc, cg, cout | 1 MHz admittances at the held nodes | |
| en_trip, ramp_rate, ramp_top, iq, ioff, ratio, rdiv | EN swept, a 6 us ramp from EN, the operating point and the shutdown point | |

The EKV fits are grid searches on the relative error, and the threshold and slope of each law are found together. The bench then runs `benches/loadstep.sp` twice, once on the transistors and once with the model in place of `xdut`, and prints the absolute relative error of the undershoot, both undershoots, the swing of N1 in both and the main parameters.

## Agreement

Figures from `signoff sim signoff/ldo.toml model --corner CORNER`, extracted error amplifier:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| undershoot_error_pct (limit 20 %) | 10.9 | 8.1 | 13.1 |
| undershoot, transistors (mV) | 121.3 | 125.2 | 114.0 |
| undershoot, model (mV) | 108.1 | 115.0 | 99.1 |
| N1 swing, transistors (mV) | 570 | 536 | 600 |
| N1 swing, model (mV) | 556 | 521 | 586 |
| itail (uA) | 3.85 | 2.57 | 5.43 |
| vlin (mV) | 77.9 | 52.5 | 101.8 |
| cc (pF) | 1.77 | 1.95 | 1.60 |
| cg (pF) | 1.84 | 1.84 | 1.85 |
| is2 (uA), vt2 (V) | 18.1, 0.606 | 12.1, 0.736 | 21.2, 0.473 |
| isp (mA), vtp (V) | 0.139, 0.579 | 0.097, 0.704 | 0.178, 0.453 |
| rms error of the sink and pass fits (%) | 0.39, 0.95 | 0.96, 0.97 | 0.40, 0.81 |

The tanh saturates within the undershoot. At ss_cold the trough error at FB is about 60 mV against a vlin of 52 mV, so the pair gives about 0.83 of its tail where a linear stage would give 1.19.

## Limits

- The model reads the undershoot 8 to 13 % low at every corner. It leaves out the N2 mirror pole and treats the FVF buffer as a follower whose transfer is the measured Miller capacitance.
- The wake boost (xmk1 to xmk3) is not modelled, so N1 falls from VIN on the tail current alone and the model wakes later than the transistors (1.07 against 0.74 us in the duty-cycle record at tt).
- The pass device's triode region comes from the EKV reverse term with the fitted slope, and was not fitted at low drain voltage, so dropout figures should come from the transistors.
- There is no mismatch and no noise in the model. The shutdown current is the leakage of the DC shutdown point.
