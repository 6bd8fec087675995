// Port and bit order check for d_cosim

`timescale 1ns / 1ps

// The same vector widths as the wrapper. Output bits 0 to 15 count rising edges of input bit 0, and
// output bits 16 to 25 echo input bits 18 to 27.
module bit_order (
    input  logic [27:0] inputs,
    output logic [25:0] outputs
);
    logic [15:0] count = '0;

    always_ff @(posedge inputs[0]) count <= count + 1'b1;

    assign outputs = {inputs[27:18], count};
endmodule
