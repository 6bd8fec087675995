// Lock detector on delayed REF and TAP edges

`timescale 1ns / 1ps

// up and dn are sampled after the detector's reset pulse, so in lock both read low. A sample on REF
// sees FB lagging, because up then outlasts the reset pulse. It never sees FB leading, because dn
// always ends with the reset pulse that REF starts, so a second sample on TAP's rising edge (an FB
// edge) catches dn outlasting it. Any high sample clears the run of clean cycles at once.
module lock_detect (
    input  logic ref_late,
    input  logic tap_late,
    input  logic rst_n,
    input  logic enable,
    input  logic up,
    input  logic dn,
    output logic locked
);
    logic       enabled;
    logic       up_sample, dn_sample, hit;
    logic       tap_up_sample, tap_dn_sample, tap_hit, tap_hit_seen;
    logic [7:0] clean;

    sync2 enable_sync (.clk(ref_late), .rst_n(rst_n), .d(enable), .q(enabled));

    // sample on REF, then a second flop against metastability
    always_ff @(posedge ref_late or negedge rst_n)
        if (!rst_n) begin
            {up_sample, dn_sample} <= 2'b00;
            hit <= 1'b0;
        end else begin
            {up_sample, dn_sample} <= {up, dn};
            hit <= up_sample || dn_sample;
        end

    // sample on TAP; its hit lasts a TAP cycle, two REF cycles, so the synchroniser never misses it
    always_ff @(posedge tap_late or negedge rst_n)
        if (!rst_n) begin
            {tap_up_sample, tap_dn_sample} <= 2'b00;
            tap_hit <= 1'b0;
        end else begin
            {tap_up_sample, tap_dn_sample} <= {up, dn};
            tap_hit <= tap_up_sample || tap_dn_sample;
        end

    sync2 tap_hit_sync (.clk(ref_late), .rst_n(rst_n), .d(tap_hit), .q(tap_hit_seen));

    // count clean cycles up to 256
    always_ff @(posedge ref_late or negedge rst_n)
        if (!rst_n) begin
            clean  <= '0;
            locked <= 1'b0;
        end else if (!enabled || hit || tap_hit_seen) begin
            clean  <= '0;
            locked <= 1'b0;
        end else if (clean == 8'd255) begin
            locked <= 1'b1;
        end else begin
            clean <= clean + 1'b1;
        end
endmodule
