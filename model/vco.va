// LC oscillator with its dividers, behavioural
`include "disciplines.vams"
`include "constants.vams"

module vco(vctrl, b0, b1, b2, b3, b4, s0, s1, s2, s3, cc0, cc1, temp, fb, tap, phase, freq);
    input vctrl, b0, b1, b2, b3, b4, s0, s1, s2, s3, cc0, cc1, temp;
    output fb, tap, phase, freq;
    electrical vctrl, b0, b1, b2, b3, b4, s0, s1, s2, s3, cc0, cc1, temp, fb, tap, phase, freq;

    // supply and code threshold
    parameter real vdd = 1.8;
    parameter real bit_width = 0.02;

    // coil
    parameter real inductance = 1e-9;

    // fixed tank capacitance at 0.9 V and its temperature terms
    parameter real fixed_0 = 1.6e-12;
    parameter real fixed_1 = 0;
    parameter real fixed_2 = 0;

    // bank, one capacitance a bit
    parameter real bank_0 = 0;
    parameter real bank_1 = 0;
    parameter real bank_2 = 0;
    parameter real bank_3 = 0;
    parameter real bank_4 = 0;

    // varactor about 0.9 V, coefficient of x^k with its temperature terms
    parameter real varactor_1_0 = 0;
    parameter real varactor_1_1 = 0;
    parameter real varactor_1_2 = 0;
    parameter real varactor_2_0 = 0;
    parameter real varactor_2_1 = 0;
    parameter real varactor_2_2 = 0;
    parameter real varactor_3_0 = 0;
    parameter real varactor_3_1 = 0;
    parameter real varactor_3_2 = 0;
    parameter real varactor_4_0 = 0;
    parameter real varactor_4_1 = 0;
    parameter real varactor_4_2 = 0;
    parameter real varactor_centre = 0.9;

    // compensation: capacitance a slope code, and the segments' capacitance parked
    parameter real slope_0 = 0;
    parameter real slope_1 = 0;
    parameter real parked_0 = 0;
    parameter real parked_1 = 0;

    // reference temperature of the temperature terms
    parameter real tnom = 27;

    // divider output
    parameter real divide = 32;
    parameter real phase0 = 0;
    parameter real sharpness = 20;
    parameter real edge_step = 2e-12;

    real dt, x, slope, capsel, c_fixed, c_bank, c_varactor, c_comp, c_tank, f, cycles, remaining;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        begin
            level = 0.5 * (1 + tanh((v - threshold) / width));
        end
    endfunction

    analog begin
        dt = V(temp) - tnom;
        x = V(vctrl) - varactor_centre;

        // tank capacitance
        c_fixed = fixed_0 + dt * (fixed_1 + dt * fixed_2);
        c_bank = bank_0 * level(V(b0), vdd / 2, bit_width) + bank_1 * level(V(b1), vdd / 2, bit_width)
            + bank_2 * level(V(b2), vdd / 2, bit_width) + bank_3 * level(V(b3), vdd / 2, bit_width)
            + bank_4 * level(V(b4), vdd / 2, bit_width);
        c_varactor = x * ((varactor_1_0 + dt * (varactor_1_1 + dt * varactor_1_2))
            + x * ((varactor_2_0 + dt * (varactor_2_1 + dt * varactor_2_2))
            + x * ((varactor_3_0 + dt * (varactor_3_1 + dt * varactor_3_2))
            + x * (varactor_4_0 + dt * (varactor_4_1 + dt * varactor_4_2)))));
        slope = level(V(s0), vdd / 2, bit_width) + 2 * level(V(s1), vdd / 2, bit_width)
            + 4 * level(V(s2), vdd / 2, bit_width) + 8 * level(V(s3), vdd / 2, bit_width);
        capsel = (level(V(cc0), vdd / 2, bit_width) + 2 * level(V(cc1), vdd / 2, bit_width)) / 3;
        c_comp = capsel * slope * (slope_0 + dt * slope_1) + (1 - capsel) * (parked_0 + dt * parked_1);
        c_tank = c_fixed + c_bank + c_varactor + c_comp;

        // frequency of the tank, integrated to divider cycles
        f = 1 / (2 * `M_PI * sqrt(inductance * c_tank));
        // the start phase is added outside idt, whose initial condition the OSDI transient does not apply
        cycles = phase0 + idt(f / divide, 0);

        // Land one step just past every edge of FB and TAP, rising and falling, because the bridges that read
        // these outputs see an edge only at the first time point beyond it. Without the pump's pulses nothing
        // else keeps the steps short, and a step over a whole low half would lose the edge.
        remaining = (floor(2 * cycles) + 1 - 2 * cycles) * divide / (2 * f);
        $bound_step(remaining + edge_step);

        // FB rises where the cycle count passes an integer and falls half way, TAP changes at every integer
        V(fb) <+ vdd / 2 * (1 + tanh(sharpness * sin(2 * `M_PI * cycles)));
        V(tap) <+ vdd / 2 * (1 + tanh(sharpness * sin(`M_PI * cycles)));
        V(phase) <+ cycles;
        V(freq) <+ f * 1e-9;
    end
endmodule
