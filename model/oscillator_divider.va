// Behavioural LC oscillator with its feedback divider chain: phase state,
// fitted tuning curve, and fb drawn from the phase divided by the ratio
`include "constants.vams"
`include "disciplines.vams"

module oscillator_divider(vf, fb, gnd);
    input vf;
    output fb;
    inout gnd;
    electrical vf, fb, gnd;
    electrical phase;

    // tuning curve, cubic in the filtered control voltage about vmid
    parameter real f0 = 8e9;
    parameter real k1 = 0.0;
    parameter real k2 = 0.0;
    parameter real k3 = 0.0;
    parameter real vmid = 0.6;
    parameter real vlow = 0.3;
    parameter real vhigh = 0.9;

    // phase at time zero, in oscillator cycles
    parameter real phase0 = 0.75;

    // divider chain: ratio, delay from a tank edge to its fb edge, and the
    // oscillator cycle whose edge makes the first fb edge
    parameter real ratio = 32;
    parameter real delay = 0.7e-9;
    parameter real first = 13;

    // fb swings from 0 to vdd, its edge as steep as sharpness sets
    parameter real vdd = 1.2;
    parameter real sharpness = 8.0;

    real control, dv, frequency, divided;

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

        // The tank's rising edges fall on whole cycles of the phase, and the
        // chain's edge comes delay later. We take the phase delay ago as the
        // phase now less frequency times delay, which is off by the change
        // of frequency over the delay: by our estimate a few tenths of a ps in the
        // pump's first long pulses after a 110 ps step, and far less near
        // lock. fb's edge is smooth, so the time step follows it and no edge
        // waits for a time point.
        divided = (V(phase, gnd) - frequency * delay - first) / ratio;
        V(fb, gnd) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(2 * `M_PI * divided)));
    end
endmodule
