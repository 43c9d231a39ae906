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
    parameter integer order1 = 5 from [5:inf);

    // stage 2, output compression
    parameter real gain2_db = 10.1;
    parameter real nf2_db = 6.0 from [0:inf);
    parameter real ip1db2_dbm = 2.0;
    parameter real c32 = -0.5;
    parameter real q32 = 0.0;
    parameter integer order2 = 7 from [5:inf);

    // reference impedance of every port, and the frequency of the quadrature terms
    parameter real r0 = 50.0 from (0:inf);
    parameter real f0 = 10.0e9 from (0:inf);

    real a1, b3, bn, xt, x, y;
    real a2, d3, dn, zt, u, w;
    real kt0;

    // Odd power, kept real for a negative input
    analog function real odd_power;
        input x, n;
        real x;
        integer n;
        begin
            odd_power = x * pow(x * x, (n - 1) / 2);
        end
    endfunction

    // Share of x^n that falls on the fundamental of a unit sine
    analog function real share;
        input n;
        integer n, k, half;
        real product;
        begin
            half = (n - 1) / 2;
            product = 1.0;
            for (k = 1; k <= half; k = k + 1)
                product = product * (half + 1 + k) / k / 4.0;
            share = product;
        end
    endfunction

    // Order-n coefficient that puts the 1 dB point where it was measured
    analog function real compression;
        input b3, p1db_dbm, r0, n;
        real b3, p1db_dbm, r0, amplitude;
        integer n;
        begin
            amplitude = sqrt(2.0 * r0 * pow(10.0, (p1db_dbm - 30.0) / 10.0));
            compression = (pow(10.0, -0.05) - 1.0 - 0.75 * b3 * amplitude * amplitude)
                          / (share(n) * pow(amplitude, n - 1));
        end
    endfunction

    // First input where x + b3 x^3 + bn x^n stops rising
    // The slope is scanned in steps of 5 mV up to 10 V, then halved 40 times.
    analog function real turning;
        input b3, bn, n;
        real b3, bn, low, high, middle, slope;
        integer n, k, found;
        begin
            found = 0;
            low = 0.0;
            high = 0.0;
            for (k = 1; k <= 2000 && found == 0; k = k + 1) begin
                high = 0.005 * k;
                slope = 1.0 + 3.0 * b3 * high * high + n * bn * pow(high * high, (n - 1) / 2);
                if (slope <= 0.0)
                    found = 1;
                else
                    low = high;
            end
            if (found == 0)
                turning = 1.0e3;
            else begin
                for (k = 0; k < 40; k = k + 1) begin
                    middle = 0.5 * (low + high);
                    slope = 1.0 + 3.0 * b3 * middle * middle
                            + n * bn * pow(middle * middle, (n - 1) / 2);
                    if (slope <= 0.0)
                        high = middle;
                    else
                        low = middle;
                end
                turning = low;
            end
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

    // Odd polynomial, held at its turning point beyond it
    analog function real shape;
        input x, b3, bn, n, xt;
        real x, b3, bn, xt, held;
        integer n;
        begin
            held = clamp(x, xt);
            shape = held + b3 * held * held * held + bn * odd_power(held, n);
        end
    endfunction

    analog begin
        kt0 = `P_K * 290.0;

        // open-circuit gains between r0 ports
        a1 = 2.0 * pow(10.0, gain1_db / 20.0);
        a2 = 2.0 * pow(10.0, gain2_db / 20.0);

        // compression of each stage
        b3 = c31;
        bn = compression(c31, ip1db1_dbm, r0, order1);
        xt = turning(b3, bn, order1);
        d3 = c32;
        dn = compression(c32, ip1db2_dbm, r0, order2);
        zt = turning(d3, dn, order2);

        // stage 1
        // The cube's derivative over 2 pi f0 is its quadrature at f0, so q31
        // gives the third order's part 90 degrees from the input.
        x = V(rfin);
        y = a1 * (shape(x, b3, bn, order1, xt)
                  + q31 / (2.0 * `M_PI * f0) * ddt(odd_power(clamp(x, xt), 3)));
        I(rfin) <+ x / r0;
        I(rfin) <+ white_noise(4.0 * kt0 * (pow(10.0, nf1_db / 10.0) - 1.0) / r0, "stage1");
        I(mid) <+ (V(mid) - y) / r0;

        // stage 2
        u = V(mid);
        w = a2 * (shape(u, d3, dn, order2, zt)
                  + q32 / (2.0 * `M_PI * f0) * ddt(odd_power(clamp(u, zt), 3)));
        I(mid) <+ u / r0;
        I(mid) <+ white_noise(4.0 * kt0 * (pow(10.0, nf2_db / 10.0) - 1.0) / r0, "stage2");
        I(rfout) <+ (V(rfout) - w) / r0;
    end
endmodule
