`include "disciplines.vams"

module bitkeel_pa(in_i, in_q, out_i, out_q);
    input in_i, in_q;
    output out_i, out_q;
    electrical in_i, in_q, out_i, out_q;

    // x = |in|^2 in V^2 of the peak envelope on 50 ohm, fitted up to x_top
    parameter real x_top = 1.0e-2 from (0:inf);

    // voltage gain a(u) and phase p(u) in radians, u = min(x, x_top) / x_top
    parameter real a0 = 10.0;
    parameter real a1 = 0.0;
    parameter real a2 = 0.0;
    parameter real a3 = 0.0;
    parameter real a4 = 0.0;
    parameter real a5 = 0.0;
    parameter real a6 = 0.0;
    parameter real a7 = 0.0;
    parameter real a8 = 0.0;
    parameter real a9 = 0.0;
    parameter real a10 = 0.0;
    parameter real p0 = 0.0;
    parameter real p1 = 0.0;
    parameter real p2 = 0.0;
    parameter real p3 = 0.0;
    parameter real p4 = 0.0;
    parameter real p5 = 0.0;
    parameter real p6 = 0.0;
    parameter real p7 = 0.0;
    parameter real p8 = 0.0;
    parameter real p9 = 0.0;
    parameter real p10 = 0.0;

    real x, u, gain, phase, hold;

    analog begin
        x = V(in_i)*V(in_i) + V(in_q)*V(in_q);
        u = min(x, x_top) / x_top;

        gain = a0 + u*(a1 + u*(a2 + u*(a3 + u*(a4 + u*(a5
             + u*(a6 + u*(a7 + u*(a8 + u*(a9 + u*a10)))))))));
        phase = p0 + u*(p1 + u*(p2 + u*(p3 + u*(p4 + u*(p5
              + u*(p6 + u*(p7 + u*(p8 + u*(p9 + u*p10)))))))));

        // beyond the fitted range the output amplitude stays at its value at x_top
        hold = 1.0;
        if (x > x_top)
            hold = sqrt(x_top / x);

        V(out_i) <+ hold*gain*(V(in_i)*cos(phase) - V(in_q)*sin(phase));
        V(out_q) <+ hold*gain*(V(in_i)*sin(phase) + V(in_q)*cos(phase));
    end
endmodule
