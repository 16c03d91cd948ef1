// Behavioural CCII+ of the gebq core, with its parameters fitted at one corner.

`include "constants.vams"
`include "disciplines.vams"

module gebq_ccii_va(x, xs, y, z, iref, vdd, vss);
    inout x, xs, y, z, iref, vdd, vss;
    electrical x, xs, y, z, iref, vdd, vss;
    electrical ylow;   // Y below alpha_corner, in volts from mid-rail
    electrical xloop;  // X target after the loop's pole, in volts above VSS
    electrical xdrive; // X before its output impedance
    electrical xl;     // between the inductive and the resistive part of it
    electrical zc;     // Z capacitance behind its series resistance
    electrical yc;     // Y capacitance behind its series resistance
    electrical xsc;    // XS capacitance behind its series resistance

    // PARAMETERS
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

    real mid, target, x_out, z_window, current_smoothing;

    // Ramp with a hyperbolic knee of the given width, so the clamps below
    // have continuous derivatives and still halve their slope at each limit
    analog function real ramp;
        input u, width;
        real u, width;
        ramp = 0.5 * (u + sqrt(u * u + width * width));
    endfunction

    analog begin
        mid = 0.5 * V(vdd, vss);

        // TERMINAL Y
        I(y, vss) <+ y_current + y_conductance * (V(y, vss) - mid);
        I(y, yc) <+ V(y, yc) / y_series_resistance;
        I(yc, vss) <+ y_capacitance * ddt(V(yc, vss));

        // TERMINAL XS
        // The X side of the input pair mirrors Y's side, and the channel
        // joins it to X, where it loads the buffer as much as Y loads A.
        I(xs, vss) <+ xs_conductance * (V(xs, vss) - mid);
        I(xs, xsc) <+ V(xs, xsc) / xs_series_resistance;
        I(xsc, vss) <+ xs_capacitance * ddt(V(xsc, vss));

        // TERMINAL X
        // alpha is a shelf from its DC value to its in-band value, which it
        // reaches above alpha_corner. Node ylow holds the part of Y below
        // that corner.
        I(ylow, vss) <+ V(ylow, vss) - (V(y, vss) - mid);
        I(ylow, vss) <+ ddt(V(ylow, vss)) / (2 * `M_PI * alpha_corner);
        // Y also reaches the pair's gates through their coupling, ahead of
        // the loop, which leaves X a zero above the loop's pole.
        target = mid + offset + alpha * V(ylow, vss)
                 + alpha_band * (V(y, vss) - mid - V(ylow, vss));
        I(xloop, vss) <+ V(xloop, vss) - target - ddt(target) / (2 * `M_PI * x_zero);
        I(xloop, vss) <+ ddt(V(xloop, vss)) / (2 * `M_PI * x_ugf);
        V(xdrive, vss) <+ x_low + ramp(V(xloop, vss) - x_low, swing_smoothing)
                         - ramp(V(xloop, vss) - x_high, swing_smoothing);
        // The class-AB buffer's push cap and pull stack bound its current,
        // so the resistive part is a Norton branch clamped to those limits.
        current_smoothing = 0.02 * min(x_source_limit, x_sink_limit);
        V(xdrive, xl) <+ x_inductance * ddt(I(xdrive, xl));
        x_out = -x_sink_limit
                + ramp(V(xl, x) / x_resistance + x_sink_limit, current_smoothing)
                - ramp(V(xl, x) / x_resistance - x_source_limit, current_smoothing);
        I(xl, x) <+ x_out;

        // TERMINAL Z
        // Z is a replica of the X buffer on the same drive, so its output
        // admittance (the Miller branch included) acts on Z against X. Its
        // current returns through the drive, which the loop holds, and not
        // through X, so the branch ends on VSS.
        z_window = 0.25 * (1 + tanh(2 * (V(z, vss) - z_low) / swing_smoothing))
                        * (1 + tanh(2 * (z_high - V(z, vss)) / swing_smoothing));
        I(z, vss) <+ -(beta * x_out + z_current) * z_window;
        I(z, vss) <+ z_conductance * V(z, x);
        I(z, zc) <+ V(z, zc) / z_series_resistance;
        I(zc, vss) <+ z_capacitance * ddt(V(zc, x));

        // BIAS AND SUPPLY
        I(iref, vss) <+ V(iref, vss) / iref_resistance;
        I(vdd, vss) <+ supply_current;
    end
endmodule
