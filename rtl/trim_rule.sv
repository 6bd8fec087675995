// Slope trim from the four readouts

`timescale 1ns / 1ps

// Drift is hot minus cold, in readout counts. The code is found by stepping the interpolated drift
// through codes 0 to 15 and keeping the smallest magnitude, so no divider is needed. A tie between two
// codes goes to the even one, as Python's round() does, and a flat slope keeps code 0.
module trim_rule #(
    parameter int WIDTH    = 18,
    parameter int EXPECTED = 65536,
    // 10 MHz times 15 codes, in counts of 61.035 kHz
    parameter int LIMIT    = 2457,
    // readouts from 0.85 to 1.15 of EXPECTED, rounded inwards
    parameter int LOWEST   = (EXPECTED * 17 + 19) / 20,
    parameter int HIGHEST  = EXPECTED * 23 / 20
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] cold_low,
    input  logic [WIDTH-1:0] hot_low,
    input  logic [WIDTH-1:0] cold_high,
    input  logic [WIDTH-1:0] hot_high,
    output logic             busy,
    output logic             done,
    output logic             failed,
    output logic [3:0]       code
);
    localparam int SUM = WIDTH + 7;

    logic signed [SUM-1:0] step, drift, best;
    logic [3:0]            index;
    logic                  range_bad, judge;

    function automatic logic out_of_range(input logic [WIDTH-1:0] count);
        return count < LOWEST || count > HIGHEST;
    endfunction

    function automatic logic signed [SUM-1:0] magnitude(input logic signed [SUM-1:0] value);
        return value < 0 ? -value : value;
    endfunction

    always_comb
        range_bad = out_of_range(cold_low) || out_of_range(hot_low) ||
                    out_of_range(cold_high) || out_of_range(hot_high);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            busy   <= 1'b0;
            judge  <= 1'b0;
            done   <= 1'b0;
            failed <= 1'b0;
            code   <= '0;
            index  <= '0;
            step   <= '0;
            drift  <= '0;
            best   <= '0;
        end else begin
            done  <= 1'b0;
            judge <= 1'b0;
            if (start && !busy && !judge) begin
                // drift at code 0 times 15, and its change a code
                drift  <= 15 * ($signed({7'b0, hot_low}) - $signed({7'b0, cold_low}));
                step   <= ($signed({7'b0, hot_high}) - $signed({7'b0, cold_high}))
                        - ($signed({7'b0, hot_low}) - $signed({7'b0, cold_low}));
                index  <= '0;
                code   <= '0;
                busy   <= !range_bad;
                done   <= range_bad;
                failed <= range_bad;
            end else if (busy) begin
                // keep the code whose drift is nearest zero
                if (index == 0 || magnitude(drift) < magnitude(best) ||
                    (magnitude(drift) == magnitude(best) && !index[0] && code[0])) begin
                    best <= drift;
                    code <= index;
                end
                drift <= drift + step;
                index <= index + 1'b1;
                if (index == 4'd15) begin
                    busy  <= 1'b0;
                    judge <= 1'b1;
                end
            end else if (judge) begin
                failed <= magnitude(best) > LIMIT;
                done   <= 1'b1;
            end
        end
endmodule
