// Reference clock, behavioural
`include "disciplines.vams"
`include "constants.vams"

module reference(out);
    output out;
    electrical out;

    parameter real vdd = 1.8;
    parameter real frequency = 125e6;
    parameter real delay = 1e-9;
    parameter real sharpness = 20;
    parameter real edge_step = 2e-12;

    real cycles;

    analog begin
        cycles = frequency * ($abstime - delay);

        // land one step just past every rising edge, for the bridge that reads it
        $bound_step((floor(cycles) + 1 - cycles) / frequency + edge_step);

        V(out) <+ vdd / 2 * (1 + tanh(sharpness * sin(2 * `M_PI * cycles)));
    end
endmodule
