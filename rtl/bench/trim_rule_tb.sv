// Trim rule against the Python reference

`timescale 1ns / 1fs

// Each line of the case file holds four readout counts (cold and hot at code 0, cold and hot at code 15),
// the code and the failure flag that pllbench.measure.trim gives for them. A failed trim's code is not
// compared, because the logic keeps the previous code itself.
module trim_rule_tb;
    logic        clk = 1'b0, rst_n = 1'bx, start = 1'b0;
    logic [17:0] cold_low, hot_low, cold_high, hot_high;
    logic        busy, done, failed;
    logic [3:0]  code;

    trim_rule dut (.clk(clk), .rst_n(rst_n), .start(start), .cold_low(cold_low), .hot_low(hot_low),
                   .cold_high(cold_high), .hot_high(hot_high), .busy(busy), .done(done), .failed(failed),
                   .code(code));

    always #8 clk = ~clk;

    string path;
    int    file, fields, vectors = 0, failures = 0;
    int    a, b, c, d, expected_code, expected_failed, waited;

    initial begin
        if (!$value$plusargs("vectors=%s", path)) begin
            $display("no case file given (+vectors=PATH)");
            $finish(2);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("can't open %s", path);
            $finish(2);
        end
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %d %d %d %d %d\n", a, b, c, d, expected_code, expected_failed);
            if (fields != 6) continue;
            @(negedge clk);
            {cold_low, hot_low, cold_high, hot_high} = {a[17:0], b[17:0], c[17:0], d[17:0]};
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            waited = 0;
            while (!done && waited < 40) begin
                @(negedge clk);
                waited++;
            end
            vectors++;
            if (!done || failed !== expected_failed[0] || (!failed && code !== expected_code[3:0])) begin
                failures++;
                $display("check vector_%0d fail: counts %0d %0d %0d %0d gave code %0d failed %b, Python %0d %0d",
                         vectors, a, b, c, d, code, failed, expected_code, expected_failed);
            end
        end
        $fclose(file);
        $display("check trim_vectors %s: %0d vectors, %0d differ from pllbench.measure.trim",
                 failures == 0 && vectors > 0 ? "pass" : "fail", vectors, failures);
        $display("case trim_rule failures = %0d", failures + (vectors == 0));
        $finish(0);
    end
endmodule
