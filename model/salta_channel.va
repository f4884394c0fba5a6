// SALTA channel model

`include "constants.vams"
`include "disciplines.vams"

module salta_channel_model (inp, inn, out, en, rst, vdd, vss);
    inout inp, inn, out, en, rst, vdd, vss;
    electrical inp, inn, out, en, rst, vdd, vss;
    electrical ap, an, xp, xn, vcm, bias, stage1, stage2, noise, kick;

    // Defaults are the typical corner's fit (model bench at tt). The model
    // bench writes a card of its own at every corner.

    // input network
    parameter real rs = 20e3 from (0:inf);
    parameter real cin = 20.0e-12 from (0:inf);
    parameter real cf = 200e-15 from (0:inf);
    parameter real c_x = 0.379e-12 from [0:inf);
    parameter real f_low = 3.53e-3 from (0:inf);

    // amplifier, two dominant poles
    parameter real a0 = 2.14e5 from (1:inf);
    parameter real p1 = 3.08 from (0:inf);
    parameter real p2 = 2.32e6 from (0:inf);
    parameter real v_pair = 0.0513 from (0:inf);
    parameter real out_low = 0 from [0:inf);
    parameter real out_high = 1.2 from (0:inf);
    parameter real r_out = 100 from (0:inf);
    parameter real v_corner = 0.02 from (0:inf);
    parameter real slope_beyond = 1e-6 from [0:1);

    // input-referred noise, white and flicker
    parameter real noise_white = 1.45e-15 from [0:inf);
    parameter real noise_flicker = 1.42e-12 from [0:inf);

    // wake
    parameter real ref_ratio = 0.1998 from (0:1);
    parameter real tau_ref = 0.157e-6 from (0:inf);
    parameter real tau_keep = 1e-3 from (0:inf);
    parameter real tau_bias = 1.73e-6 from (0:inf);
    parameter real r_switch = 1.94e3 from (0:inf);
    parameter real release_step = -0.095e-3 ;
    parameter real kick_step = -0.774e-3 ;
    parameter real tau_kick = 11.1e-9 from (0:inf);
    parameter real r_pulldown = 1e4 from (0:inf);

    // supply current
    parameter real idd_on = 54.8e-6 from [0:inf);
    parameter real idd_off = 0.083e-6 from [0:inf);

    // logic threshold sharpness
    parameter real v_edge = 0.02 from (0:inf);

    real on, reset, bias_level, g_pr, tau1, tau2, vd, target;
    real x_side, x_cin, x_cf, x_switch, n_cin, n_cf, n_out, n_vcm;

    analog function real softplus;
        input x;
        real x;
        begin
            softplus = (x > 0 ? x : 0) + v_corner * ln(1 + exp(-abs(x) / v_corner));
        end
    endfunction

    analog begin
        // smooth control levels
        on = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / v_edge));
        reset = 0.5 * (1 + tanh((V(rst, vss) - 0.5 * V(vdd, vss)) / v_edge));

        // reference: divider when on, keep-alive divider when off
        I(vcm, vss) <+ ddt(V(vcm, vss))
            + (V(vcm, vss) - ref_ratio * V(vdd, vss)) * (on / tau_ref + (1 - on) / tau_keep);

        // bias start-up
        I(bias, vss) <+ tau_bias * ddt(V(bias, vss)) + V(bias, vss) - on;
        bias_level = max(V(bias, vss), 0);

        // input resistors, input-referred noise in the positive lead
        I(noise) <+ V(noise);
        I(noise) <+ white_noise(noise_white, "white");
        I(noise) <+ flicker_noise(noise_flicker, 1, "flicker");
        I(inp, ap) <+ (V(inp, ap) + V(noise)) / rs;
        I(inn, an) <+ V(inn, an) / rs;

        // Charge balance of X+ and X-, written node by node and divided by Cf
        // on the X side. The pseudo-resistors' femtosiemens then stay above the
        // solver's current tolerance, and X has a defined operating point.
        g_pr = 2 * `M_PI * f_low * cf;
        x_cin = ddt(V(ap, xp)) * cin;
        x_cf = ddt(V(xp, vss)) * cf + g_pr * V(xp, vcm);
        x_side = 1 - on * (1 - reset);
        x_switch = x_side * V(xp, vcm) / r_switch;
        I(ap) <+ x_cin;
        I(vcm) <+ -x_cf - x_switch;
        I(xp) <+ (-x_cin + x_cf + x_switch + c_x * ddt(V(xp, vss))) / cf;

        // X-: Cf and the pseudo-resistor to OUT, the T-switch to OUT in reset,
        // to VCM in power-down, and the switch charge left as reset falls
        n_cin = ddt(V(an, xn)) * cin;
        n_cf = ddt(V(xn, out)) * cf + g_pr * V(xn, out);
        n_out = reset * on * V(xn, out) / r_switch;
        n_vcm = x_side * (1 - reset * on) * V(xn, vcm) / r_switch;
        I(an) <+ n_cin;
        I(out) <+ -n_cf - n_out;
        I(vcm) <+ -n_vcm;
        I(xn) <+ (-n_cin + n_cf + n_out + n_vcm + c_x * ddt(V(xn, vss))
            - release_step * cf * ddt(reset)) / cf;

        // first stage, weak-inversion pair, pole p1
        tau1 = 1 / (2 * `M_PI * p1);
        vd = V(xp, xn);
        I(stage1, vss) <+ tau1 * ddt(V(stage1, vss)) + V(stage1, vss)
            - bias_level * a0 * v_pair * tanh(vd / v_pair);

        // second pole
        tau2 = 1 / (2 * `M_PI * p2);
        I(stage2, vss) <+ tau2 * ddt(V(stage2, vss)) + V(stage2, vss) - V(stage1, vss);

        // Switch charge that OUT sheds at a release, before the two sides
        // cancel: a high-pass of the reset level, -1 just after the release.
        I(kick, vss) <+ tau_kick * ddt(V(kick, vss)) + V(kick, vss) - tau_kick * ddt(reset);

        // Output swing between its limits, with rounded corners. The small
        // slope left beyond the limits keeps Newton's steps finite at DC.
        target = out_low + softplus(V(stage2, vss) - out_low) - softplus(V(stage2, vss) - out_high)
            + slope_beyond * V(stage2, vss) - kick_step * V(kick, vss);
        I(out, vss) <+ on * bias_level * (V(out, vss) - target) / r_out;
        I(out, vss) <+ (1 - on) * V(out, vss) / r_pulldown;

        // supply current
        I(vdd, vss) <+ idd_off + on * (idd_on - idd_off);
    end
endmodule
