// Behavioural LC oscillator: phase state, fitted tuning curve, smooth output
`include "constants.vams"
`include "disciplines.vams"

module oscillator(vf, out_p, out_n, gnd);
    input vf;
    output out_p, out_n;
    inout gnd;
    electrical vf, out_p, out_n, gnd;
    electrical phase;

    // tuning curve, cubic in the filtered control voltage about vmid
    parameter real f0 = 8e9;
    parameter real k1 = 0.0;
    parameter real k2 = 0.0;
    parameter real k3 = 0.0;
    parameter real vmid = 0.6;
    parameter real vlow = 0.3;
    parameter real vhigh = 0.9;

    // phase at time zero, in cycles
    parameter real phase0 = 0.75;

    // output
    parameter real vcm = 0.9;
    parameter real swing = 0.6;
    parameter real sharpness = 3.0;

    real control, dv, frequency, wave;

    analog begin
        // held flat outside the pump's control range
        control = min(max(V(vf, gnd), vlow), vhigh);
        dv = control - vmid;
        frequency = f0 + dv * (k1 + dv * (k2 + dv * k3));

        // The phase is an integrator state, because one built from a current
        // and ddt is singular at the operating point. phase0 is added outside
        // idt, since the compiled integrator starts the transient from zero
        // whatever initial value it is given.
        V(phase, gnd) <+ phase0 + idt(frequency, 0);

        wave = 0.5 * swing * tanh(sharpness * sin(2 * `M_PI * V(phase, gnd)));
        V(out_p, gnd) <+ vcm + wave;
        V(out_n, gnd) <+ vcm - wave;
    end
endmodule
