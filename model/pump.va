// Charge pump with its hold buffer, behavioural
`include "disciplines.vams"

module pump(up, dn, hold, temp, vctrl);
    input up, dn, hold, temp;
    inout vctrl;
    electrical up, dn, hold, temp, vctrl;

    // currents about the centre voltage and TNOM, coefficient of x^k dT^j
    parameter real up_0_0 = 100e-6;
    parameter real up_0_1 = 0;
    parameter real up_0_2 = 0;
    parameter real up_1_0 = 0;
    parameter real up_1_1 = 0;
    parameter real up_1_2 = 0;
    parameter real up_2_0 = 0;
    parameter real up_2_1 = 0;
    parameter real up_2_2 = 0;
    parameter real up_3_0 = 0;
    parameter real up_3_1 = 0;
    parameter real up_3_2 = 0;
    parameter real down_0_0 = 100e-6;
    parameter real down_0_1 = 0;
    parameter real down_0_2 = 0;
    parameter real down_1_0 = 0;
    parameter real down_1_1 = 0;
    parameter real down_1_2 = 0;
    parameter real down_2_0 = 0;
    parameter real down_2_1 = 0;
    parameter real down_2_2 = 0;
    parameter real down_3_0 = 0;
    parameter real down_3_1 = 0;
    parameter real down_3_2 = 0;
    parameter real centre = 0.9;
    parameter real tnom = 27;

    // fitted range of the control voltage, and the supply that the currents collapse towards beyond it
    parameter real low = 0.3;
    parameter real high = 1.5;
    parameter real vdd = 1.8;

    // hold buffer
    parameter real hold_voltage = 0.9;
    parameter real hold_conductance = 1e-3;

    real x, dt, source, sink, over, under;

    analog begin
        x = min(max(V(vctrl), low), high) - centre;
        dt = V(temp) - tnom;
        source = (up_0_0 + dt * (up_0_1 + dt * up_0_2)) + x * ((up_1_0 + dt * (up_1_1 + dt * up_1_2))
            + x * ((up_2_0 + dt * (up_2_1 + dt * up_2_2)) + x * (up_3_0 + dt * (up_3_1 + dt * up_3_2))));
        sink = (down_0_0 + dt * (down_0_1 + dt * down_0_2)) + x * ((down_1_0 + dt * (down_1_1 + dt * down_1_2))
            + x * ((down_2_0 + dt * (down_2_1 + dt * down_2_2)) + x * (down_3_0 + dt * (down_3_1 + dt * down_3_2))));

        // Beyond the fitted range the output devices leave saturation. A cubic knee follows the transistor
        // pump's collapse to zero at the rails within a few microamps.
        over = min(max((V(vctrl) - high) / (vdd - high), 0), 1);
        under = min(max((low - V(vctrl)) / low, 0), 1);
        source = source * (1 - over * over * over);
        sink = sink * (1 - under * under * under);

        // the pump's switches are gated off in hold, when the buffer drives the node
        I(vctrl) <+ -(1 - V(hold)) * (V(up) * source - V(dn) * sink);
        I(vctrl) <+ V(hold) * hold_conductance * (V(vctrl) - hold_voltage);
    end
endmodule
