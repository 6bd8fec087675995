// Clock edge delay, behavioural model for simulation

`timescale 1ns / 1ps

module edge_delay (
    input  logic source,
    output logic late
);
    assign #1.0 late = source;
endmodule
