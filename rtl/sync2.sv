// Two-flop synchroniser

`timescale 1ns / 1ps

module sync2 (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);
    logic first;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {q, first} <= 2'b00;
        else        {q, first} <= {first, d};
endmodule
