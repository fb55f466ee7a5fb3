// WHELO DCO: the ring's frequency at the DAC's current, phase integrated from it

`include "constants.vams"
`include "disciplines.vams"

module whelo_dco(VDD, VSS, PD, CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, CODE6, LOIP, LOIN, LOQP, LOQN, DIV);
    inout VDD, VSS;
    input PD, CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, CODE6;
    output LOIP, LOIN, LOQP, LOQN, DIV;
    electrical VDD, VSS, PD, CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, CODE6;
    electrical LOIP, LOIN, LOQP, LOQN, DIV;
    electrical bias;

    // DAC
    parameter real i_offset = 32.5e-6 from (0:inf);
    parameter real i_bit0 = 0.5e-6 from [0:inf);
    parameter real i_bit1 = 1e-6 from [0:inf);
    parameter real i_bit2 = 2e-6 from [0:inf);
    parameter real i_bit3 = 4e-6 from [0:inf);
    parameter real i_bit4 = 8e-6 from [0:inf);
    parameter real i_bit5 = 16e-6 from [0:inf);
    parameter real i_bit6 = 32e-6 from [0:inf);

    // ring frequency at six currents, both rising
    parameter real i1 = 29e-6 from (0:inf);
    parameter real i2 = 43e-6 from (0:inf);
    parameter real i3 = 57e-6 from (0:inf);
    parameter real i4 = 72e-6 from (0:inf);
    parameter real i5 = 87e-6 from (0:inf);
    parameter real i6 = 102e-6 from (0:inf);
    parameter real f1 = 0.66e9 from (0:inf);
    parameter real f2 = 0.88e9 from (0:inf);
    parameter real f3 = 1.04e9 from (0:inf);
    parameter real f4 = 1.17e9 from (0:inf);
    parameter real f5 = 1.26e9 from (0:inf);
    parameter real f6 = 1.33e9 from (0:inf);

    // wake-up after PD release
    parameter real tau_wake = 8e-9 from (0:inf);

    // pins
    parameter real input_width = 0.05 from (0:inf);
    parameter real r_out = 200 from (0:inf);
    parameter real lo_sharpness = 3 from (0:inf);
    parameter real div_sharpness = 12 from (0:inf);

    // logic level of an input, 0 to 1 about half the supply
    analog function real level;
        input x, supply, width;
        real x, supply, width;
        level = 0.5 * (1 + tanh((x - 0.5 * supply) / width));
    endfunction

    // cubic from (x0, y0) with slope m0 to (x1, y1) with slope m1
    analog function real hermite;
        input x, x0, x1, y0, y1, m0, m1;
        real x, x0, x1, y0, y1, m0, m1, h, t;
        begin
            h = x1 - x0;
            t = (x - x0) / h;
            hermite = (2 * t * t * t - 3 * t * t + 1) * y0 + (t * t * t - 2 * t * t + t) * h * m0
                + (3 * t * t - 2 * t * t * t) * y1 + (t * t * t - t * t) * h * m1;
        end
    endfunction

    // Slope of the parabola through a point and its neighbours, with secants s0 and s1 over
    // widths h0 and h1. It is held to three times the smaller secant (Fritsch and Carlson), so
    // the curve between rising points never turns back.
    analog function real slope;
        input h0, h1, s0, s1;
        real h0, h1, s0, s1;
        begin
            slope = (h1 * s0 + h0 * s1) / (h0 + h1);
            slope = max(0, min(slope, 3 * min(s0, s1)));
        end
    endfunction

    real supply, awake, code_current, current, frequency, phase;
    real s1, s2, s3, s4, s5, m1, m2, m3, m4, m5, m6;
    real wave_i, wave_q, wave_div;

    analog begin
        supply = V(VDD, VSS);
        awake = 1 - level(V(PD, VSS), supply, input_width);

        // DAC current at the code
        code_current = i_offset
            + i_bit0 * level(V(CODE0, VSS), supply, input_width)
            + i_bit1 * level(V(CODE1, VSS), supply, input_width)
            + i_bit2 * level(V(CODE2, VSS), supply, input_width)
            + i_bit3 * level(V(CODE3, VSS), supply, input_width)
            + i_bit4 * level(V(CODE4, VSS), supply, input_width)
            + i_bit5 * level(V(CODE5, VSS), supply, input_width)
            + i_bit6 * level(V(CODE6, VSS), supply, input_width);

        // bias wakes in first order, from 0 in PD to 1
        I(bias) <+ V(bias) - awake;
        I(bias) <+ ddt(tau_wake * V(bias));
        current = code_current * V(bias);

        // slopes at the points, one-sided at the ends
        s1 = (f2 - f1) / (i2 - i1);
        s2 = (f3 - f2) / (i3 - i2);
        s3 = (f4 - f3) / (i4 - i3);
        s4 = (f5 - f4) / (i5 - i4);
        s5 = (f6 - f5) / (i6 - i5);
        m1 = max(0, min(((2 * (i2 - i1) + (i3 - i2)) * s1 - (i2 - i1) * s2) / (i3 - i1), 3 * s1));
        m2 = slope(i2 - i1, i3 - i2, s1, s2);
        m3 = slope(i3 - i2, i4 - i3, s2, s3);
        m4 = slope(i4 - i3, i5 - i4, s3, s4);
        m5 = slope(i5 - i4, i6 - i5, s4, s5);
        m6 = max(0, min(((2 * (i6 - i5) + (i5 - i4)) * s5 - (i6 - i5) * s4) / (i6 - i4), 3 * s5));

        // ring frequency, in proportion to the current below the first point
        if (current < i1)
            frequency = f1 * current / i1;
        else if (current < i2)
            frequency = hermite(current, i1, i2, f1, f2, m1, m2);
        else if (current < i3)
            frequency = hermite(current, i2, i3, f2, f3, m2, m3);
        else if (current < i4)
            frequency = hermite(current, i3, i4, f3, f4, m3, m4);
        else if (current < i5)
            frequency = hermite(current, i4, i5, f4, f5, m4, m5);
        else if (current < i6)
            frequency = hermite(current, i5, i6, f5, f6, m5, m6);
        else
            frequency = f6 + m6 * (current - i6);

        // phase in cycles, which stops in PD
        phase = idt(awake * frequency, 0);

        // Phase 0 has LOIP, LOQP and DIV low, the state that PD forces on the ring.
        wave_i = tanh(lo_sharpness * sin(`M_TWO_PI * (phase - 0.125)));
        wave_q = tanh(lo_sharpness * sin(`M_TWO_PI * (phase - 0.375)));
        wave_div = tanh(div_sharpness * sin(`M_TWO_PI * phase / 16 - `M_PI_2));

        I(LOIP, VSS) <+ (V(LOIP, VSS) - 0.5 * supply * (1 + wave_i)) / r_out;
        I(LOIN, VSS) <+ (V(LOIN, VSS) - 0.5 * supply * (1 - wave_i)) / r_out;
        I(LOQP, VSS) <+ (V(LOQP, VSS) - 0.5 * supply * (1 + wave_q)) / r_out;
        I(LOQN, VSS) <+ (V(LOQN, VSS) - 0.5 * supply * (1 - wave_q)) / r_out;
        I(DIV, VSS) <+ (V(DIV, VSS) - 0.5 * supply * (1 + wave_div)) / r_out;
    end
endmodule
