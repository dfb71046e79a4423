// Aucab behavioural model: the amplifier with its two networks, seen from 50 ohm
`include "disciplines.vams"

module aucab_pa(rfin, rfout, vdd, vss, t0, t1, t2, t3, en);
    inout rfin, rfout, vdd, vss, t0, t1, t2, t3, en;
    electrical rfin, rfout, vdd, vss, t0, t1, t2, t3, en;

    // ports
    parameter real r0 = 50 from (0:inf);

    // transfer at the reference code
    parameter real gain = 4.6 from (0:inf);        // small-signal voltage gain into r0
    parameter real expansion = 0 from [0:inf);     // 1/V^2, the adaptive bias's gain rise
    parameter real vsat = 1.7 from (0:inf);        // output saturation amplitude into r0, V
    parameter real smooth = 2 from [0.5:inf);      // Rapp smoothness

    // supply current at the reference code
    parameter real classb = 0.02 from (0:inf);     // class-B supply current per volt of output, A/V
    parameter real knee = 3 from [1:inf);          // sharpness of the idle to class-B join

    // trim: idle supply current against code, and how the rest follows it
    parameter integer cref = 8 from [0:15];
    parameter real idle0 = 3.2m from (0:inf);      // idle supply current at code 0000, A
    parameter real idlelsb = 0.165m from [0:inf);  // idle supply current step per code, A
    parameter real gain_exp = 0;
    parameter real expansion_exp = 0;
    parameter real vsat_exp = 0;
    parameter real classb_exp = 0;
    parameter real smooth_exp = 0;
    parameter real knee_exp = 0;

    // en low: leakage and the feedthrough of the off part (off bench, not fitted)
    parameter real ioff = 6n from [0:inf);         // supply current, A
    parameter real isolation = 0.05 from [0:inf);  // output per volt of input, V/V (-26 dB)

    real code, on, idle, ratio, g, e, vs, sm, kb, kn, x, u, y, ymag;

    // a code pin or en reads 1 above half the supply; the logistic keeps a supply ramp smooth
    analog function real bit;
        input level, supply;
        real level, supply;
        begin
            bit = 1 / (1 + exp(min(max(-(level - 0.5 * supply) / 20m, -50), 50)));
        end
    endfunction

    analog begin
        code = bit(V(t0, vss), V(vdd, vss)) + 2 * bit(V(t1, vss), V(vdd, vss))
             + 4 * bit(V(t2, vss), V(vdd, vss)) + 8 * bit(V(t3, vss), V(vdd, vss));
        on = bit(V(en, vss), V(vdd, vss));
        idle = idle0 + idlelsb * code;
        ratio = idle / (idle0 + idlelsb * cref);
        g = gain * pow(ratio, gain_exp);
        e = expansion * pow(ratio, expansion_exp);
        vs = vsat * pow(ratio, vsat_exp);
        sm = 0.5 + (smooth - 0.5) * pow(ratio, smooth_exp);
        kb = classb * pow(ratio, classb_exp);
        kn = 1 + (knee - 1) * pow(ratio, knee_exp);

        // matched input
        x = V(rfin, vss);
        I(rfin, vss) <+ x / r0;

        // expansion, then Rapp saturation; the output is 2y behind r0, so y into a matched load
        u = g * x * (1 + e * x * x);
        y = on * u / pow(1 + pow(u * u / (vs * vs), sm), 1 / (2 * sm)) + (1 - on) * isolation * x;
        I(rfout, vss) <+ (V(rfout, vss) - 2 * y) / r0;

        // supply: the larger of the idle current and the class-B current, joined smoothly
        ymag = sqrt(y * y + 1e-12);
        I(vdd, vss) <+ on * idle * pow(1 + pow(kb * ymag / idle, kn), 1 / kn) + (1 - on) * ioff;
    end
endmodule
