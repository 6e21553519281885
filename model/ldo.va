`include "disciplines.vams"
`include "constants.vams"

// sense is the node that the feedback and the tcfc capacitors see; the wrapper ties it to vout
module ldo_model(vin, vss, vref, ibias, en, range, vout, sense);
    inout vin, vss, vref, ibias, en, range, vout, sense;
    electrical vin, vss, vref, ibias, en, range, vout, sense;
    electrical v1, v2, sa, sb, vff, hpa, hpb, zv, ud, lh;

    // divider
    parameter real beta_high = 0.4167 from (0:1);
    parameter real beta_low = 0.5 from (0:1);
    parameter real r_divider = 240e3 from (0:inf);

    // stage 1
    parameter real gm1 = 40e-6 from (0:inf);
    parameter real r1 = 100e6 from (0:inf);
    parameter real c1 = 0.5e-12 from [0:inf);
    parameter real cm = 12e-12 from (0:inf);
    parameter real i1_max = 4e-6 from (0:inf);

    // stage 2, net core current into v2 and vff at the ends of its range
    parameter real gm2 = 200e-6 from (0:inf);
    parameter real i2_low = -15e-6;
    parameter real i2_high = 25e-6;
    parameter real ivff_low = 5e-6;
    parameter real ivff_high = 7e-6;
    parameter real r2 = 1e6 from (0:inf);
    parameter real vsg2_rest = 0.6;
    parameter real v1_rest = 1.0;

    // pass gate capacitance to vin, off and on, and cp with the gate-drain part
    parameter real c2_off = 5e-12 from (0:inf);
    parameter real c2_on = 10e-12 from (0:inf);
    parameter real cp = 12e-12 from [0:inf);

    // pass device
    parameter real pass_is = 5e-3 from (0:inf);
    parameter real pass_vt = 0.7;
    parameter real pass_nut = 0.035 from (0:inf);
    parameter real pass_lambda = 0.05 from [0:inf);

    // feed-forward diode and its mirror
    parameter real fd_is = 10e-6 from (0:inf);
    parameter real fd_vt = 0.6;
    parameter real fd_nut = 0.035 from (0:inf);
    parameter real ff_ratio = 3 from (0:inf);
    parameter real cf = 8e-12 from [0:inf);
    parameter real cvff = 0.3e-12 from (0:inf);

    // booster a, the tcfc buffer, and drive a
    parameter real isa = 20e-6 from (0:inf);
    parameter real gmt = 500e-6 from (0:inf);
    parameter real ka = 5e-3 from [0:inf);
    parameter real ct = 12e-12 from (0:inf);
    parameter real vsa_rest = 0.15 from (0:inf);
    parameter real sink_a_max = 22e-6 from (0:inf);
    parameter real sink_a_knee = 0.1 from (0:inf);
    parameter real gda = 3 from [0:inf);
    parameter real c_drive = 4e-12 from (0:inf);
    parameter real tau_da = 0.4e-6 from (0:inf);
    parameter real ga_max = 1 from (0:inf);

    // boosters b and c and drive b
    parameter real isb = 10e-6 from (0:inf);
    parameter real gmb = 200e-6 from (0:inf);
    parameter real cb = 10e-12 from (0:inf);
    parameter real vsb_rest = 0.15 from (0:inf);
    parameter real source_b_max = 11e-6 from (0:inf);
    parameter real source_b_knee = 0.1 from (0:inf);
    parameter real gdb = 2 from [0:inf);
    parameter real tau_db = 0.4e-6 from (0:inf);

    // v2 pull-down, release pull-up and the core's standing current on vout
    parameter real pd_gain = 0 from [0:inf);
    parameter real pd_th = 0.06 from [0:inf);
    parameter real pd_max = 400e-6 from (0:inf);
    parameter real tau_u = 70e-9 from (0:inf);
    parameter real pu_gain = 0 from [0:inf);
    parameter real pu_th = 0.03 from [0:inf);
    parameter real pu_max = 300e-6 from (0:inf);
    parameter real tau_h = 1e-6 from (0:inf);
    parameter real pu_vff = 0.5 from [0:inf);
    parameter real i_core = 0 from [0:inf);

    // a current source's output loses its current within about knee of its rail
    parameter real knee = 0.1 from (0:inf);

    parameter real r_ibias = 350e3 from (0:inf);
    parameter real cout = 0.3e-12 from [0:inf);

    real beta, enable, fb, vsg, vsd, fpass, ipass, vdsat;
    real span2, p2, u2, stage2, stagef, istage1;
    real xa, swing_a, delta_a, ia, isink;
    real swing_b, delta_b, ib, isource_b;
    real qgate, ifd, nut, s, ipd, ipu;

    analog function real soft;
        input x, width;
        real x, width;
        soft = 0.5 * (x + sqrt(x * x + width * width));
    endfunction

    // ln(1 + exp(x)) without overflow
    analog function real softplus;
        input x;
        real x;
        softplus = max(x, 0) + ln(1 + exp(-abs(x)));
    endfunction

    // share of a source's current left with v across its output device
    analog function real headroom;
        input v, knee;
        real v, knee;
        headroom = tanh(soft(v, 0.01) / knee);
    endfunction

    // a node's net drive i: the part pushed in keeps its headroom to vin, the part pulled out
    // its headroom to vss
    analog function real within_rails;
        input i, to_vin, to_vss, knee;
        real i, to_vin, to_vss, knee;
        within_rails = soft(i, 1e-9) * headroom(to_vin, knee) - soft(-i, 1e-9) * headroom(to_vss, knee);
    endfunction

    analog function real ekv;
        input v, is, vt, nut;
        real v, is, vt, nut, f;
        begin
            f = softplus((v - vt) / (2 * nut));
            ekv = is * f * f;
        end
    endfunction

    analog begin
        nut = 1.3 * $vt;
        enable = 0.5 * (1 + tanh((V(en, vss) - V(vin, vss) / 2) / 0.1));
        beta = beta_low + (beta_high - beta_low) * 0.5 * (1 + tanh((V(range, vss) - V(vin, vss) / 2) / 0.1));

        // bias pin and divider
        I(ibias, vss) <+ V(ibias, vss) / r_ibias;
        I(sense, vss) <+ V(sense, vss) / r_divider;
        fb = beta * V(sense, vss);

        // stage 1
        istage1 = i1_max * tanh(gm1 * (fb - V(vref, vss)) / i1_max);
        I(vss, v1) <+ within_rails(istage1, V(vin, v1), V(v1, vss), knee);
        I(v1, vss) <+ (V(v1, vss) - v1_rest) / r1;
        I(v1, vss) <+ c1 * ddt(V(v1, vss));
        I(v1, sense) <+ cm * ddt(V(v1, sense));

        // stage 2, centred so that v1_rest gives no net current and a slope of gm2
        span2 = i2_high - i2_low;
        p2 = min(max(-i2_low / span2, 0.02), 0.98);
        u2 = 0.5 * ln(p2 / (1 - p2)) + gm2 * (V(v1, vss) - v1_rest) / (2 * span2 * p2 * (1 - p2));
        stage2 = i2_low + span2 * 0.5 * (1 + tanh(u2));
        stagef = ivff_low + (ivff_high - ivff_low) * 0.5 * (1 + tanh(u2));
        I(vss, v2) <+ within_rails(stage2 + isa - isb / 2, V(vin, v2), V(v2, vss), knee);
        I(v2, vin) <+ (V(v2, vin) + vsg2_rest) / r2;

        // pass gate charge, from off to on across the threshold
        vsg = V(vin, v2);
        s = 2 * pass_nut;
        qgate = c2_off * vsg + (c2_on - c2_off) * s * softplus((vsg - pass_vt) / s);
        I(vin, v2) <+ ddt(qgate);
        I(v2, vout) <+ cp * ddt(V(v2, vout));

        // pass device
        vsd = V(vin, vout);
        fpass = softplus((vsg - pass_vt) / (2 * pass_nut));
        vdsat = 2 * pass_nut * fpass + 4 * $vt;
        ipass = enable * pass_is * fpass * fpass * (1 + pass_lambda * vsd) * tanh(vsd / vdsat);
        I(vin, vout) <+ ipass;
        I(vout, vss) <+ cout * ddt(V(vout, vss));

        // feed-forward
        ifd = ekv(V(vff, vss), fd_is, fd_vt, fd_nut);
        I(vss, vff) <+ stagef - isb / 2;
        I(vff, vss) <+ ifd;
        I(vff, vss) <+ cvff * ddt(V(vff, vss));
        I(vin, vff) <+ cf * ddt(V(vin, vff));
        I(vout, vss) <+ enable * ff_ratio * ifd * headroom(V(vout, vss), knee);

        // drive a: its gate node hpa is coupled to v1 and held at vin by its diode
        I(v1, hpa) <+ c_drive * ddt(V(v1, hpa));
        I(hpa, vin) <+ V(hpa, vin) * c_drive / tau_da;

        // supply-slope sink: a falling vin pulls through zv what the coupling would take from v1
        I(zv, vin) <+ c_drive * ddt(V(zv, vin));
        I(zv, vss) <+ 1e-9 * (limexp(V(zv, vss) / 0.05) - 1);
        I(hpa, zv) <+ 1e-9 * (limexp(-V(zv, vss) / 0.05) - 1);

        // booster a: gate swing from drive a, source swing from sa
        xa = -V(hpa, vin);
        swing_a = ga_max * tanh(gda * xa / ga_max);
        delta_a = swing_a - (V(sa, vss) - vsa_rest);
        if (delta_a >= 0)
            ia = isa + gmt * delta_a + ka * delta_a * delta_a;
        else
            ia = isa * pow(soft(1 + gmt * delta_a / (2 * isa), 0.05), 2);
        I(v2, sa) <+ ia;
        isink = sink_a_max * tanh(V(sa, vss) / sink_a_knee);
        I(sa, vss) <+ isink;
        I(sa, sense) <+ ct * ddt(V(sa, sense));

        // boosters b and c share sb; drive b lowers gb as v1 rises, and its unit capacitor does not load v1
        I(hpb, vss) <+ 1e-12 * ddt(V(hpb, vss) - V(v1, vss));
        I(hpb, vss) <+ V(hpb, vss) * 1e-12 / tau_db;
        swing_b = gdb * V(hpb, vss);
        delta_b = swing_b + (V(sb, vin) + vsb_rest);
        ib = isb * pow(soft(1 + gmb * delta_b / (2 * isb), 0.05), 2);
        isource_b = source_b_max * tanh(V(vin, sb) / source_b_knee);
        I(vin, sb) <+ isource_b;
        I(sb, v2) <+ ib / 2 * headroom(V(sb, v2), knee);
        I(sb, vff) <+ ib / 2 * headroom(V(sb, vff), knee);
        I(sb, sense) <+ cb * ddt(V(sb, sense));

        // v2 pull-down: vout's drop below its level of the last tau_u, past a threshold
        I(ud, vss) <+ 1e-12 * ddt(V(ud, vss) + V(sense, vss)) + 1e-12 * V(ud, vss) / tau_u;
        ipd = enable * pd_max * tanh(pd_gain * soft(V(ud, vss) - pd_th, 2e-3) / pd_max);
        I(v2, vss) <+ ipd * headroom(V(v2, vss), knee);

        // release pull-up: vout above its level of the last tau_h, past a threshold
        I(lh, vss) <+ 1e-12 * ddt(V(lh, vss) - V(sense, vss)) + 1e-12 * V(lh, vss) / tau_h;
        ipu = enable * pu_max * tanh(pu_gain * soft(V(lh, vss) - pu_th, 2e-3) / pu_max);
        I(vin, v2) <+ ipu * headroom(V(vin, v2), knee);
        I(vin, vff) <+ pu_vff * ipu * headroom(V(vin, vff), knee);

        // the core's standing current on vout
        I(vout, vss) <+ enable * i_core;
    end
endmodule
