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

    real cycles, remaining;

    analog begin
        cycles = frequency * ($abstime - delay);

        // Land one step just past every edge, rising and falling, because the bridge that reads the output sees
        // an edge only at the first time point beyond it and would miss a whole low half between two points.
        remaining = (floor(2 * cycles) + 1 - 2 * cycles) / (2 * frequency);
        $bound_step(remaining + edge_step);

        V(out) <+ vdd / 2 * (1 + tanh(sharpness * sin(2 * `M_PI * cycles)));
    end
endmodule
