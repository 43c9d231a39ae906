// nisla-front two-stage model

`include "disciplines.vams"
`include "constants.vams"

module nisla_front_model(rfin, rfout);
    inout rfin, rfout;
    electrical rfin, rfout, mid;

    // stage 1, noise and match
    parameter real gain1_db = 7.2;
    parameter real nf1_db = 1.5 from [0:inf);
    parameter real ip1db1_dbm = -4.0;
    parameter real c31 = -4.0;
    parameter real q31 = 0.0;

    // stage 2, output compression
    parameter real gain2_db = 10.1;
    parameter real nf2_db = 6.0 from [0:inf);
    parameter real ip1db2_dbm = 2.0;
    parameter real c32 = -0.5;
    parameter real q32 = 0.0;

    // reference impedance of every port, and the frequency of the quadrature terms
    parameter real r0 = 50.0 from (0:inf);
    parameter real f0 = 10.0e9 from (0:inf);

    real a1, b3, b5, xt, x, y;
    real a2, d3, d5, zt, u, w;
    real kt0;

    // Fifth-order coefficient that puts the 1 dB point where it was measured
    analog function real fifth;
        input b3, p1db_dbm, r0;
        real b3, p1db_dbm, r0, amplitude;
        begin
            amplitude = sqrt(2.0 * r0 * pow(10.0, (p1db_dbm - 30.0) / 10.0));
            fifth = (pow(10.0, -0.05) - 1.0 - 0.75 * b3 * amplitude * amplitude)
                    * 8.0 / (5.0 * pow(amplitude, 4));
        end
    endfunction

    // First input where x + b3 x^3 + b5 x^5 stops rising
    analog function real turning;
        input b3, b5;
        real b3, b5, discriminant, root_a, root_b;
        begin
            discriminant = 9.0 * b3 * b3 - 20.0 * b5;
            if (b5 == 0.0)
                turning = (b3 < 0.0) ? sqrt(-1.0 / (3.0 * b3)) : 1.0e3;
            else if (discriminant < 0.0)
                turning = 1.0e3;
            else begin
                root_a = (-3.0 * b3 - sqrt(discriminant)) / (10.0 * b5);
                root_b = (-3.0 * b3 + sqrt(discriminant)) / (10.0 * b5);
                if (root_a > 0.0 && (root_b <= 0.0 || root_a < root_b))
                    turning = sqrt(root_a);
                else if (root_b > 0.0)
                    turning = sqrt(root_b);
                else
                    turning = 1.0e3;
            end
        end
    endfunction

    // Odd polynomial, held at its turning point beyond it
    analog function real shape;
        input x, b3, b5, xt;
        real x, b3, b5, xt, held;
        begin
            held = (x > xt) ? xt : ((x < -xt) ? -xt : x);
            shape = held + b3 * pow(held, 3) + b5 * pow(held, 5);
        end
    endfunction

    // Input held at the turning point
    analog function real clamp;
        input x, xt;
        real x, xt;
        begin
            clamp = (x > xt) ? xt : ((x < -xt) ? -xt : x);
        end
    endfunction

    analog begin
        kt0 = `P_K * 290.0;

        // open-circuit gains between r0 ports
        a1 = 2.0 * pow(10.0, gain1_db / 20.0);
        a2 = 2.0 * pow(10.0, gain2_db / 20.0);

        // compression of each stage
        b3 = c31;
        b5 = fifth(c31, ip1db1_dbm, r0);
        xt = turning(b3, b5);
        d3 = c32;
        d5 = fifth(c32, ip1db2_dbm, r0);
        zt = turning(d3, d5);

        // stage 1
        // The cube's derivative over 2 pi f0 is its quadrature at f0, so q31
        // gives the third order's part 90 degrees from the input.
        x = V(rfin);
        y = a1 * (shape(x, b3, b5, xt) + q31 / (2.0 * `M_PI * f0) * ddt(pow(clamp(x, xt), 3)));
        I(rfin) <+ x / r0;
        I(rfin) <+ white_noise(4.0 * kt0 * (pow(10.0, nf1_db / 10.0) - 1.0) / r0, "stage1");
        I(mid) <+ (V(mid) - y) / r0;

        // stage 2
        u = V(mid);
        w = a2 * (shape(u, d3, d5, zt) + q32 / (2.0 * `M_PI * f0) * ddt(pow(clamp(u, zt), 3)));
        I(mid) <+ u / r0;
        I(mid) <+ white_noise(4.0 * kt0 * (pow(10.0, nf2_db / 10.0) - 1.0) / r0, "stage2");
        I(rfout) <+ (V(rfout) - w) / r0;
    end
endmodule
