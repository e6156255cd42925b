`include "constants.vams"
`include "disciplines.vams"

// Bostrel regulator as its loop equations, fitted at one corner.
module ldo(VIN, VSS, EN, VREF, VOUT);
    inout VIN, VSS, EN, VREF, VOUT;
    electrical VIN, VSS, EN, VREF, VOUT;
    electrical n1, gate, ramp;

    // ENABLE
    parameter real en_trip = 0.65;
    parameter real en_width = 0.02 from (0:inf);

    // INPUT PAIR AND FOLDING
    parameter real itail = 4e-6 from (0:inf);       // bound of the N1 current
    parameter real vlin = 0.05 from (0:inf);        // error at 0.76 of the bound
    parameter real vos = 0;                         // systematic offset at FB
    parameter real gout1 = 1e-9 from [0:inf);
    parameter real vn1_fit = 0.8;                   // N1 to VSS where the pair was fitted
    parameter real ratio = 0.5 from (0:1);          // divider tap
    parameter real c1 = 0.5e-12 from [0:inf);       // N1 to ground, Cc excluded
    parameter real cc = 2.2e-12 from [0:inf);       // Cc through the buffer from VOUT
    parameter real xs = 0 from [0:inf);             // buffer output shift, referred to VOUT, per e-fold of its follower current
    parameter real ix = 1e-4 from (0:inf);          // sink current that doubles the follower current

    // OVERSHOOT BOOST
    parameter real iboost = 0 from [0:inf);         // mirrored current with the boost pair fully tipped
    parameter real sboost = 0.09 from (0:inf);      // boost pair width
    parameter real fboost = 0.6 from [0:1);         // threshold, as a fraction of the boost tail

    // SECOND STAGE, EKV
    parameter real is2 = 1e-5 from (0:inf);
    parameter real vt2 = 0.5;
    parameter real vs2 = 0.07 from (0:inf);
    parameter real kvin = 0.26 from [0:inf);        // own current of the stage per unit sink current

    // GATE NODE, EKV diode, its capped second part and the standing current
    parameter real isd = 1e-4 from (0:inf);
    parameter real vtd = 0.5;
    parameter real vsd = 0.07 from (0:inf);
    parameter real rb = 0 from [0:inf);            // second diode over the first below its cap
    parameter real icap = 1e-4 from (0:inf);       // current cap of the second diode
    parameter real ipu = 20e-6 from [0:inf);
    parameter real cg = 4e-12 from [0:inf);

    // PASS DEVICE, EKV with output conductance
    parameter real isp = 4e-4 from (0:inf);
    parameter real vtp = 0.5;
    parameter real vsp = 0.07 from (0:inf);
    parameter real bp = 2 from (1:4);               // exponent of the pass device law, 2 in the EKV form
    parameter real lambda = 0.1;
    parameter real vds_fit = 0.6;                   // VIN to VOUT where the pass device was fitted

    // CURRENT LIMIT, the replica's sense voltage against VREF
    parameter real ilim = 0 from [0:inf);           // current into N1 with the comparator fully tipped
    parameter real rlim = 50 from (0:inf);          // sense voltage per unit pass current, the sense resistor over the replica ratio
    parameter real slim = 0.04 from (0:inf);        // comparator width

    // OUTPUT, SUPPLY AND SOFT START
    parameter real rdiv = 120e3 from (0:inf);
    parameter real cout = 1e-12 from [0:inf);
    parameter real iq = 50e-6 from [0:inf);         // bias, pair, buffer and boost
    parameter real ioff = 5e-9 from [0:inf);        // shutdown leakage from VIN
    parameter real ramp_rate = 1e6 from (0:inf);    // V/s
    parameter real ramp_top = 1.05;
    parameter real goff = 1e-4 from (0:inf);        // shutdown switches

    real on, tipped, vfb, vref_eff, error, iin, iboosted, vsg2, isink, vsg, vdg, idiode, iup, ipass, nslope, ilimit;

    analog function real ekv;
        input vov, slope, exponent;
        real vov, slope, exponent;
        begin
            ekv = pow(ln(1 + exp(vov / slope)), exponent);
        end
    endfunction

    analog begin
        on = 0.5 * (1 + tanh((V(EN, VSS) - en_trip) / en_width));

        // ERROR
        vfb = ratio * V(VOUT, VSS);
        vref_eff = 0.5 * (V(VREF, VSS) + V(ramp, VSS)
                   - sqrt(pow(V(VREF, VSS) - V(ramp, VSS), 2) + 1e-6));
        error = vfb - vref_eff - vos;

        // SECOND STAGE INTO THE GATE
        vsg2 = V(VIN, n1);
        isink = on * is2 * ekv(vsg2 - vt2, vs2, 2);
        I(gate, VSS) <+ isink;

        // PASS DEVICE
        vsg = V(VIN, gate);
        nslope = vsp / (2 * $vt);
        vdg = vsg - nslope * V(VIN, VOUT);
        ipass = isp * (ekv(vsg - vtp, vsp, bp) - ekv(vdg - vtp, vsp, bp)) * (1 + lambda * (V(VIN, VOUT) - vds_fit));
        I(VIN, VOUT) <+ ipass;

        // CURRENT LIMIT
        // The drain hold keeps the replica at the pass device's drain voltage, so SENSE follows the pass current.
        ilimit = ilim * 0.5 * (1 + tanh((rlim * ipass - V(VREF, VSS)) / slim));
        I(VIN, n1) <+ on * ilimit;

        // N1
        iin = itail * tanh(error / vlin) - gout1 * (V(n1, VSS) - vn1_fit);
        tipped = 0.5 * (1 + tanh(error / sboost)) - fboost;
        iboosted = iboost * 0.005 * ln(1 + exp(tipped / 0.005)) / (1 - fboost);
        I(n1, VSS) <+ -on * (iin + iboosted);
        I(n1, VSS) <+ -(1 - on) * goff * V(VIN, n1);
        I(n1, VSS) <+ c1 * ddt(V(n1, VSS));
        I(n1, VSS) <+ cc * ddt(V(n1, VSS) - V(VOUT, VSS) + xs * ln(1 + isink / ix));

        // GATE NODE
        idiode = isd * ekv(vsg - vtd, vsd, 2);
        iup = idiode + rb * idiode / pow(1 + pow(rb * idiode / icap, 4), 0.25) + on * ipu;
        I(VIN, gate) <+ iup + (1 - on) * goff * vsg + cg * ddt(vsg);

        // OUTPUT AND SUPPLY
        I(VOUT, VSS) <+ V(VOUT, VSS) / rdiv + cout * ddt(V(VOUT, VSS));
        I(VIN, VSS) <+ on * (iq + kvin * isink) + ioff;

        // SOFT START
        I(ramp, VSS) <+ 1e-12 * ddt(V(ramp, VSS));
        I(ramp, VSS) <+ -1e-12 * on * ramp_rate * tanh((ramp_top - V(ramp, VSS)) / 0.01);
        I(ramp, VSS) <+ (1 - on) * goff * V(ramp, VSS);
    end
endmodule
