// TAP edge counter

`timescale 1ns / 1ps

// The window comes from the logic clock as the level go. Its start and stop cross into the TAP domain
// through two flops, and done returns the same way. The count is held still from the edge that sets done
// until go rises again, so the logic clock may read it once done is synchronised. Done resets high, so the
// logic can take its fall as the counter's acknowledgement of a start even for the first window.
module tap_counter #(
    parameter int WIDTH = 18
) (
    input  logic             tap,
    input  logic             rst_n,
    input  logic             go,
    output logic             done,
    output logic [WIDTH-1:0] count
);
    logic go_first, go_second;

    always_ff @(posedge tap or negedge rst_n)
        if (!rst_n) {go_second, go_first} <= 2'b00;
        else        {go_second, go_first} <= {go_first, go};

    // count every TAP edge inside the window, saturating
    always_ff @(posedge tap or negedge rst_n)
        if (!rst_n)
            count <= '0;
        else if (go_first && !go_second)
            count <= '0;
        else if (go_second && count != '1)
            count <= count + 1'b1;

    // flag the stop, clear it at the next start
    always_ff @(posedge tap or negedge rst_n)
        if (!rst_n) done <= 1'b1;
        else        done <= (done || go_second) && !go_first;
endmodule
