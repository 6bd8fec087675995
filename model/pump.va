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
    // onset time of each pulse, by which its charge falls short of the static current's, coefficient of x^k dT^j
    parameter real onset_up_0_0 = 0;
    parameter real onset_up_0_1 = 0;
    parameter real onset_up_0_2 = 0;
    parameter real onset_up_1_0 = 0;
    parameter real onset_up_1_1 = 0;
    parameter real onset_up_1_2 = 0;
    parameter real onset_up_2_0 = 0;
    parameter real onset_up_2_1 = 0;
    parameter real onset_up_2_2 = 0;
    parameter real onset_down_0_0 = 0;
    parameter real onset_down_0_1 = 0;
    parameter real onset_down_0_2 = 0;
    parameter real onset_down_1_0 = 0;
    parameter real onset_down_1_1 = 0;
    parameter real onset_down_1_2 = 0;
    parameter real onset_down_2_0 = 0;
    parameter real onset_down_2_1 = 0;
    parameter real onset_down_2_2 = 0;
    // reference period, over which one up and one down pulse come
    parameter real period = 8e-9;
    parameter real centre = 0.9;
    parameter real tnom = 27;

    // fitted range of the control voltage, and the supply that the currents collapse towards beyond it
    parameter real low = 0.3;
    parameter real high = 1.5;
    parameter real vdd = 1.8;

    // hold buffer
    parameter real hold_voltage = 0.9;
    parameter real hold_conductance = 1e-3;

    real x, dt, source, sink, over, under, onset_up, onset_down, active;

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
        active = 1 - V(hold);
        I(vctrl) <+ -active * (V(up) * source - V(dn) * sink);
        I(vctrl) <+ V(hold) * hold_conductance * (V(vctrl) - hold_voltage);

        // Every reference period brings one pulse each way, so each pulse's onset is spread over the period as a
        // current. An onset resolved pulse by pulse made the model's ramps four times slower.
        onset_up = onset_up_0_0 + dt * (onset_up_0_1 + dt * onset_up_0_2) + x * ((onset_up_1_0 + dt * (onset_up_1_1 + dt * onset_up_1_2))
            + x * (onset_up_2_0 + dt * (onset_up_2_1 + dt * onset_up_2_2)));
        onset_down = onset_down_0_0 + dt * (onset_down_0_1 + dt * onset_down_0_2) + x * ((onset_down_1_0 + dt * (onset_down_1_1 + dt * onset_down_1_2))
            + x * (onset_down_2_0 + dt * (onset_down_2_1 + dt * onset_down_2_2)));
        I(vctrl) <+ active * (source * onset_up - sink * onset_down) / period;
    end
endmodule
