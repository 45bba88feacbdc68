`include "disciplines.vams"

// first-order section y (1 + s tau_pole) = x (1 + s tau_zero) on an internal node of unit conductance
`define section(y, x, tau_zero, tau_pole) I(y) <+ V(y) + ddt(tau_pole * V(y)) - V(x) - ddt(tau_zero * V(x))

module afe(in, out, high_gain, vss);
    inout in, out, high_gain, vss;
    electrical in, out, high_gain, vss;
    electrical charge, pre, cr, pzc, rc, shaped;

    // charge amplifier in each gain: 1/Cf per coulomb, decay Rf Cf, closed-loop rise
    parameter real cf_high = 200e-15 from (0:inf);
    parameter real cf_low = 4e-12 from (0:inf);
    parameter real tau_f_high = 0.5e-6 from (0:inf);
    parameter real tau_f_low = 0.5e-6 from (0:inf);
    parameter real tau_rise_high = 5e-9 from [0:inf);
    parameter real tau_rise_low = 5e-9 from [0:inf);

    // pzc: zero Rp Cp, whose error against Rf Cf is tau_z / tau_f - 1, and the cr pole, with the
    // gain of the divider of Rp and the shaper's input resistor; the stray pair of Rp's own capacitance
    parameter real tau_z = 0.5e-6 from (0:inf);
    parameter real tau_cr = 200e-9 from (0:inf);
    parameter real pzc_gain = 0.2 from (0:inf);
    parameter real tau_stray_zero = 0 from [0:inf);
    parameter real tau_stray_pole = 0 from [0:inf);

    // shaper: rc pole and gain Ri / Rs, the amplifier's own pole and the zero of its feedthrough
    parameter real tau_rc = 200e-9 from (0:inf);
    parameter real shaper_gain = 2.0 from (0:inf);
    parameter real tau_amplifier = 0 from [0:inf);
    parameter real tau_feedthrough = 0;
    parameter real baseline = 1.0;

    // input held near vss, gain select threshold and output drive
    parameter real r_in = 1.0 from (0:inf);
    parameter real select_level = 1.65;
    parameter real select_width = 0.05 from (0:inf);
    parameter real r_out = 100.0 from (0:inf);

    real current, high, cf, tau_f, tau_rise;

    analog begin
        current = V(in, vss) / r_in;
        I(in, vss) <+ current;

        high = 0.5 * (1.0 + tanh((V(high_gain, vss) - select_level) / select_width));
        cf = high * cf_high + (1.0 - high) * cf_low;
        tau_f = high * tau_f_high + (1.0 - high) * tau_f_low;
        tau_rise = high * tau_rise_high + (1.0 - high) * tau_rise_low;

        // charge on cf, decaying through rf: the inverted step -Q/Cf exp(-t/RfCf)
        I(charge) <+ ddt(cf * V(charge)) + V(charge) * cf / tau_f + current;
        `section(pre, charge, 0, tau_rise);

        // pole-zero cancellation and cr
        `section(cr, pre, tau_z, tau_cr);
        `section(pzc, cr, tau_stray_zero, tau_stray_pole);

        // shaper rc, inverting
        `section(rc, pzc, -tau_feedthrough, tau_rc);
        `section(shaped, rc, 0, tau_amplifier);

        I(out, vss) <+ (V(out, vss) - baseline + pzc_gain * shaper_gain * V(shaped)) / r_out;
    end
endmodule
