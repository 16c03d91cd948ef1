// Behavioural CCII+ of the gebq core, with each range's parameters fitted at one corner.

`include "constants.vams"
`include "disciplines.vams"

module gebq_ccii_va(x, xs, y, z, iref, rng, vdd, vss);
    inout x, xs, y, z, iref, rng, vdd, vss;
    electrical x, xs, y, z, iref, rng, vdd, vss;
    electrical ylow;   // Y below alpha_corner, in volts from mid-rail
    electrical xloop;  // X target after the loop's pole, in volts above VSS
    electrical xdrive; // X before its output impedance
    electrical xl;     // between the inductive and the resistive part of it
    electrical zc;     // Z capacitance behind its series resistance
    electrical yc;     // Y capacitance behind its series resistance
    electrical xsc;    // XS capacitance behind its series resistance

    // PARAMETERS, RANGE H AND SHARED
    parameter real alpha = 1.0 from (0:inf);                 // X over Y, DC
    parameter real alpha_band = 1.0 from (0:inf);            // X over Y in band
    parameter real alpha_corner = 0.1 from (0:inf);          // Hz, where alpha moves to its in-band value
    parameter real x_ugf = 4e3 from (0:inf);                 // Hz, unity-gain frequency of the X loop
    parameter real x_zero = 1e9 from (0:inf);                // Hz, zero of the gates' feed-forward from Y
    parameter real x_resistance = 1e5 from (0:inf);          // ohm, in band
    parameter real x_inductance = 1e3 from [0:inf);          // H, the loop's rise of X impedance in band
    parameter real offset = 0.0;                             // V, X minus Y at mid-rail
    parameter real x_low = 0.05;                             // V above VSS, where alpha halves
    parameter real x_high = 0.55;                            // V above VSS, where alpha halves
    parameter real x_source_limit = 2e-9 from (0:inf);       // A, most current out of X
    parameter real x_sink_limit = 2e-9 from (0:inf);         // A, most current into X
    parameter real beta = 1.0;                               // current out of Z over current out of X
    parameter real z_current = 0.0;                          // A out of Z at the X level with no X current
    parameter real z_conductance = 1e-10 from [0:inf);       // S
    parameter real z_capacitance = 1e-12 from [0:inf);       // F, in series with z_series_resistance
    parameter real z_series_resistance = 1e7 from (0:inf);   // ohm
    parameter real z_low = 0.05;                             // V above VSS, where beta halves
    parameter real z_high = 0.55;                            // V above VSS, where beta halves
    parameter real y_current = 0.0;                          // A into Y at mid-rail
    parameter real y_conductance = 1e-13 from [0:inf);       // S
    parameter real y_capacitance = 1e-12 from [0:inf);       // F, in series with y_series_resistance
    parameter real y_series_resistance = 1e6 from (0:inf);   // ohm
    parameter real xs_conductance = 1e-13 from [0:inf);      // S
    parameter real xs_capacitance = 1e-12 from [0:inf);      // F, in series with xs_series_resistance
    parameter real xs_series_resistance = 1e6 from (0:inf);  // ohm
    parameter real iref_resistance = 3e7 from (0:inf);       // ohm, the reference input
    parameter real supply_current = 5e-8 from [0:inf);       // A from VDD, IREF excluded
    parameter real swing_smoothing = 5e-3 from (0:inf);      // V, width of the knees at the limits

    // RANGE L
    // RNG high drops three of the OTA tail's four fingers, which moves every
    // quantity of the loop and the pair. The buffers' limits and the
    // reference are shared.
    parameter real alpha_l = 1.0 from (0:inf);                // X over Y, DC
    parameter real alpha_band_l = 1.0 from (0:inf);           // X over Y in band
    parameter real alpha_corner_l = 0.1 from (0:inf);         // Hz, where alpha moves to its in-band value
    parameter real x_ugf_l = 4e3 from (0:inf);                // Hz, unity-gain frequency of the X loop
    parameter real x_zero_l = 1e9 from (0:inf);               // Hz, zero of the gates' feed-forward from Y
    parameter real x_resistance_l = 1e5 from (0:inf);         // ohm, in band
    parameter real x_inductance_l = 1e3 from [0:inf);         // H, the loop's rise of X impedance in band
    parameter real offset_l = 0.0;                            // V, X minus Y at mid-rail
    parameter real x_low_l = 0.05;                            // V above VSS, where alpha halves
    parameter real x_high_l = 0.55;                           // V above VSS, where alpha halves
    parameter real beta_l = 1.0;                              // current out of Z over current out of X
    parameter real z_current_l = 0.0;                         // A out of Z at the X level with no X current
    parameter real z_conductance_l = 1e-10 from [0:inf);      // S
    parameter real z_capacitance_l = 1e-12 from [0:inf);      // F, in series with z_series_resistance_l
    parameter real z_series_resistance_l = 1e7 from (0:inf);  // ohm
    parameter real y_current_l = 0.0;                         // A into Y at mid-rail
    parameter real y_conductance_l = 1e-13 from [0:inf);      // S
    parameter real y_capacitance_l = 1e-12 from [0:inf);      // F, in series with y_series_resistance_l
    parameter real y_series_resistance_l = 1e6 from (0:inf);  // ohm
    parameter real xs_conductance_l = 1e-13 from [0:inf);     // S
    parameter real xs_capacitance_l = 1e-12 from [0:inf);     // F, in series with xs_series_resistance_l
    parameter real xs_series_resistance_l = 1e6 from (0:inf); // ohm
    parameter real supply_current_l = 5e-8 from [0:inf);      // A from VDD, IREF excluded
    parameter real rng_threshold = 0.9;                       // V above VSS, where RNG is half way between the ranges
    parameter real rng_width = 0.05 from (0:inf);             // V, width of the change between the ranges

    real mid, target, x_out, z_window, current_smoothing;
    real range_l; // 0 in range H, 1 in range L
    real gain_dc, gain_band, shelf_hz, ugf_hz, zero_hz, rx, lx, vos, x_floor, x_ceiling;
    real current_gain, iz0, gz, cz, rz, iy0, gy, cy, ry, gxs, cxs, rxs, idd;

    // Ramp with a hyperbolic knee of the given width, so the clamps below
    // have continuous derivatives and still halve their slope at each limit
    analog function real ramp;
        input u, width;
        real u, width;
        ramp = 0.5 * (u + sqrt(u * u + width * width));
    endfunction

    // A range's value, weight 0 giving range H's and 1 range L's
    analog function real blend;
        input h, l, weight;
        real h, l, weight;
        blend = h + weight * (l - h);
    endfunction

    analog begin
        mid = 0.5 * V(vdd, vss);

        // RANGE
        // The parameters move smoothly across RNG's edge, which keeps the
        // model continuous for the solver. A parameter that moves with RNG
        // stands only inside ddt(), as part of a charge or a flux, and never
        // as a factor outside it: OpenVAF gives such a product an unknown of
        // its own, on which Gear's rule cut the step to a microsecond in a
        // quiet channel.
        range_l = 0.5 * (1 + tanh((V(rng, vss) - rng_threshold) / rng_width));
        gain_dc = blend(alpha, alpha_l, range_l);
        gain_band = blend(alpha_band, alpha_band_l, range_l);
        shelf_hz = blend(alpha_corner, alpha_corner_l, range_l);
        ugf_hz = blend(x_ugf, x_ugf_l, range_l);
        zero_hz = blend(x_zero, x_zero_l, range_l);
        rx = blend(x_resistance, x_resistance_l, range_l);
        lx = blend(x_inductance, x_inductance_l, range_l);
        vos = blend(offset, offset_l, range_l);
        x_floor = blend(x_low, x_low_l, range_l);
        x_ceiling = blend(x_high, x_high_l, range_l);
        current_gain = blend(beta, beta_l, range_l);
        iz0 = blend(z_current, z_current_l, range_l);
        gz = blend(z_conductance, z_conductance_l, range_l);
        cz = blend(z_capacitance, z_capacitance_l, range_l);
        rz = blend(z_series_resistance, z_series_resistance_l, range_l);
        iy0 = blend(y_current, y_current_l, range_l);
        gy = blend(y_conductance, y_conductance_l, range_l);
        cy = blend(y_capacitance, y_capacitance_l, range_l);
        ry = blend(y_series_resistance, y_series_resistance_l, range_l);
        gxs = blend(xs_conductance, xs_conductance_l, range_l);
        cxs = blend(xs_capacitance, xs_capacitance_l, range_l);
        rxs = blend(xs_series_resistance, xs_series_resistance_l, range_l);
        idd = blend(supply_current, supply_current_l, range_l);

        // TERMINAL Y
        I(y, vss) <+ iy0 + gy * (V(y, vss) - mid);
        I(y, yc) <+ V(y, yc) / ry;
        I(yc, vss) <+ ddt(cy * V(yc, vss));

        // TERMINAL XS
        // The X side of the input pair mirrors Y's side, and the channel
        // joins it to X, where it loads the buffer as much as Y loads A.
        I(xs, vss) <+ gxs * (V(xs, vss) - mid);
        I(xs, xsc) <+ V(xs, xsc) / rxs;
        I(xsc, vss) <+ ddt(cxs * V(xsc, vss));

        // TERMINAL X
        // alpha is a shelf from its DC value to its in-band value, which it
        // reaches above alpha_corner. Node ylow holds the part of Y below
        // that corner.
        // Each pole's equation is scaled to range H's time constant, which
        // is a constant, so that the derivative needs no factor.
        I(ylow, vss) <+ shelf_hz / alpha_corner * (V(ylow, vss) - (V(y, vss) - mid));
        I(ylow, vss) <+ ddt(V(ylow, vss)) / (2 * `M_PI * alpha_corner);
        // Y also reaches the pair's gates through their coupling, ahead of
        // the loop, which leaves X a zero above the loop's pole. The zero's
        // lead acts on the target's departure from mid-rail.
        target = mid + vos + gain_dc * V(ylow, vss)
                 + gain_band * (V(y, vss) - mid - V(ylow, vss));
        I(xloop, vss) <+ ugf_hz / x_ugf * (V(xloop, vss) - target);
        I(xloop, vss) <+ ddt(V(xloop, vss) - ugf_hz / zero_hz * (target - mid)) / (2 * `M_PI * x_ugf);
        V(xdrive, vss) <+ x_floor + ramp(V(xloop, vss) - x_floor, swing_smoothing)
                         - ramp(V(xloop, vss) - x_ceiling, swing_smoothing);
        // The class-AB buffer's push cap and pull stack bound its current,
        // so the resistive part is a Norton branch clamped to those limits.
        current_smoothing = 0.02 * min(x_source_limit, x_sink_limit);
        V(xdrive, xl) <+ ddt(lx * I(xdrive, xl));
        x_out = -x_sink_limit
                + ramp(V(xl, x) / rx + x_sink_limit, current_smoothing)
                - ramp(V(xl, x) / rx - x_source_limit, current_smoothing);
        I(xl, x) <+ x_out;

        // TERMINAL Z
        // Z is a replica of the X buffer on the same drive, so its output
        // admittance (the Miller branch included) acts on Z against X. Its
        // current returns through the drive, which the loop holds, and not
        // through X, so the branch ends on VSS.
        z_window = 0.25 * (1 + tanh(2 * (V(z, vss) - z_low) / swing_smoothing))
                        * (1 + tanh(2 * (z_high - V(z, vss)) / swing_smoothing));
        I(z, vss) <+ -(current_gain * x_out + iz0) * z_window;
        I(z, vss) <+ gz * V(z, x);
        I(z, zc) <+ V(z, zc) / rz;
        I(zc, vss) <+ ddt(cz * V(zc, x));

        // BIAS AND SUPPLY
        I(iref, vss) <+ V(iref, vss) / iref_resistance;
        I(vdd, vss) <+ idd;
    end
endmodule
