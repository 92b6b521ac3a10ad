`include "constants.vams"
`include "disciplines.vams"

module cfoa(Y, X, Z, W, REF, PD, IBP, IBN, B, BW, VDD, VSS);
    inout Y, X, Z, W, REF, PD, IBP, IBN, B, BW, VDD, VSS;
    electrical Y, X, Z, W, REF, PD, IBP, IBN, B, BW, VDD, VSS;
    electrical xp, xs, zp, wp, ws;

    // quiescent level of y and z
    parameter real vq = 1.65;

    // y to x follower
    parameter real a = 0.964 from (0:inf);
    parameter real fa = 820e6 from (0:inf);
    parameter real vx = 0;
    parameter real rx = 395 from (0:inf);

    // x current to z
    parameter real b = 1.0 from (0:inf);
    parameter real fb = 640e6 from (0:inf);
    parameter real rz = 1.5e6 from (0:inf);
    parameter real cz = 307e-15 from [0:inf);

    // z to w follower
    parameter real c = 0.967 from (0:inf);
    parameter real fw = 890e6 from (0:inf);
    parameter real vw = 0;
    parameter real rw = 352 from (0:inf);

    // bias inputs, linearised at the operating point
    parameter real vbp = 0.98 from (0:inf);
    parameter real ibp = 20e-6 from [0:inf);
    parameter real rbp = 10e3 from (0:inf);
    parameter real vbn = 0.93 from (0:inf);
    parameter real ibn = 20e-6 from [0:inf);
    parameter real rbn = 10e3 from (0:inf);

    real ix;

    // the IBP and IBN pins load the bias lines as the cell's diode-connected mirror inputs do, because the output
    // buffers mirror their currents from the same lines.
    // the pole nodes xp, zp and wp carry no current, so each one holds its unit-conductance equation at zero.
    // the followers work from the rails and REF returns only rz and cz, as in the cell, because VREF sits
    // behind 50 Ohm in the filter.
    analog begin
        // y to x
        I(xp, VSS) <+ V(xp, VSS) - vq - a * (V(Y, VSS) - vq) + ddt(V(xp, VSS)) / (2 * `M_PI * fa);
        V(xs, VSS) <+ V(xp, VSS) + vx;
        ix = V(xs, X) / rx;
        I(xs, X) <+ ix;

        // x current to z, zp in volts per ampere
        I(zp, VSS) <+ V(zp, VSS) - b * ix + ddt(V(zp, VSS)) / (2 * `M_PI * fb);
        I(VSS, Z) <+ V(zp, VSS);
        I(Z, REF) <+ V(Z, REF) / rz + cz * ddt(V(Z, REF));

        // z to w
        I(wp, VSS) <+ V(wp, VSS) - vq - c * (V(Z, VSS) - vq) + ddt(V(wp, VSS)) / (2 * `M_PI * fw);
        V(ws, VSS) <+ V(wp, VSS) + vw;
        I(ws, W) <+ V(ws, W) / rw;

        // bias diodes
        I(VDD, IBP) <+ ibp + (V(VDD, IBP) - vbp) / rbp;
        I(IBN, VSS) <+ ibn + (V(IBN, VSS) - vbn) / rbn;
    end
endmodule
