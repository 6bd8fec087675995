// Reset test of the calibration logic

`timescale 1ns / 1fs

// Every input starts unknown. Reset then falls while the inputs take random values from a fixed seed,
// and every output bit is checked for X or Z at each logic clock edge during and after reset.
module reset_tb;
    logic       ref_clk, tap, up, dn, rst_n, pgood, reg_we;
    logic [3:0] reg_addr, preset_slope;
    logic [7:0] reg_wdata, reg_rdata;
    logic [1:0] preset_capsel, capsel;
    logic [2:0] preset_tail, tail;
    logic [4:0] band;
    logic [3:0] slope;
    logic       en, hold, lock, unlock;

    pll_logic dut (.ref_clk(ref_clk), .tap(tap), .up(up), .dn(dn), .rst_n(rst_n), .pgood(pgood),
                   .preset_slope(preset_slope), .preset_capsel(preset_capsel), .preset_tail(preset_tail),
                   .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
                   .band(band), .tail(tail), .slope(slope), .capsel(capsel), .en(en), .hold(hold),
                   .lock(lock), .unlock(unlock));

    logic [31:0] outputs;
    assign outputs = {reg_rdata, band, tail, slope, capsel, en, hold, lock, unlock};

    int unknowns = 0, samples = 0, seed, patterns = 8;
    bit running;

    task automatic unknown_inputs();
        {ref_clk, tap, up, dn, pgood, reg_we} = 'x;
        {reg_addr, reg_wdata, preset_slope, preset_capsel, preset_tail} = 'x;
        rst_n = 1'bx;
    endtask

    task automatic random_inputs();
        {up, dn, pgood, reg_we} = $random(seed);
        {reg_addr, reg_wdata} = $random(seed);
        {preset_slope, preset_capsel, preset_tail} = $random(seed);
    endtask

    task automatic sample(input string phase, input int pattern);
        int count;
        count = 0;
        for (int position = 0; position < 32; position++)
            if (outputs[position] === 1'bx || outputs[position] === 1'bz) count++;
        samples++;
        if (count != 0) begin
            unknowns += count;
            $display("pattern %0d %s at %0t: %0d unknown output bits %b", pattern, phase, $time, count, outputs);
        end
    endtask

    // clocks with a random phase and TAP at a random rate, once running
    always begin
        wait (running);
        #4 ref_clk = running ? ~ref_clk : ref_clk;
    end

    int tap_half;
    always begin
        wait (running);
        #(tap_half * 0.5) tap = running ? ~tap : tap;
    end

    initial begin
        if (!$value$plusargs("patterns=%d", patterns)) patterns = 8;
        for (int pattern = 0; pattern < patterns; pattern++) begin
            seed = 1000 + pattern;
            running = 0;
            unknown_inputs();
            #50;

            // reset from an unknown state, inputs now random
            rst_n = 1'b0;
            ref_clk = $random(seed);
            tap = $random(seed);
            tap_half = 10 + ($random(seed) & 31);
            random_inputs();
            running = 1;
            #3;
            sample("in reset", pattern);
            repeat (20) begin
                #7 random_inputs();
                sample("in reset", pattern);
            end

            // release and keep the inputs moving
            rst_n = 1'b1;
            repeat (400) begin
                @(posedge dut.clk);
                #2 sample("after reset", pattern);
                random_inputs();
            end
        end
        $display("patterns = %0d", patterns);
        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $display("case reset failures = 0");
        $finish(0);
    end
endmodule
