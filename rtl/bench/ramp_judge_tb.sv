// Calibration logic on a model run's recorded edges

`timescale 1ps / 1ps

// Each line of the event file holds a time in ps, a signal (0 ref, 1 tap, 2 up, 3 dn) and a level
// (0, 1, or 2 for unknown), in time order. The register bus stays idle, so the logic runs exactly as
// through d_cosim in the model deck. Every change of band, hold, lock and unlock and every search window's
// count is printed with its time in ps, then one line with the final state.
module ramp_judge_tb;
    logic       ref_clk = 1'b0, tap = 1'b0, up = 1'b0, dn = 1'b0;
    logic       rst_n = 1'bx, pgood = 1'b0;
    logic [3:0] preset_slope;
    logic [1:0] preset_capsel;
    logic [2:0] preset_tail;
    logic [7:0] reg_rdata;
    logic [4:0] band;
    logic [2:0] tail;
    logic [3:0] slope;
    logic [1:0] capsel;
    logic       en, hold, lock, unlock;

    pll_logic dut (.ref_clk(ref_clk), .tap(tap), .up(up), .dn(dn), .rst_n(rst_n), .pgood(pgood),
                   .preset_slope(preset_slope), .preset_capsel(preset_capsel), .preset_tail(preset_tail),
                   .reg_addr(4'h0), .reg_wdata(8'h00), .reg_we(1'b0), .reg_rdata(reg_rdata),
                   .band(band), .tail(tail), .slope(slope), .capsel(capsel), .en(en), .hold(hold),
                   .lock(lock), .unlock(unlock));

    string  path;
    int     file, fields, signal, level, slope_code, capsel_code, tail_code;
    longint moment, last, reset_at, pgood_at, stop_at, count = 0;

    // report every change of the outputs
    always @(band)   $display("band %0d at %0d", band, $time);
    always @(hold)   $display("hold %b at %0d", hold, $time);
    always @(lock)   $display("lock %b at %0d", lock, $time);
    always @(unlock) $display("unlock %b at %0d", unlock, $time);

    // report the trial code and count of every search window as the sequencer takes it
    always @(posedge dut.clk)
        if (dut.window_over && dut.job == 0)
            $display("window %0d count %0d at %0d", dut.trial, dut.result, $time);

    function automatic logic level_bit(input int value);
        return value == 0 ? 1'b0 : value == 1 ? 1'b1 : 1'bx;
    endfunction

    initial begin
        if (!$value$plusargs("events=%s", path) || !$value$plusargs("reset=%d", reset_at) ||
            !$value$plusargs("pgood=%d", pgood_at) || !$value$plusargs("stop=%d", stop_at) ||
            !$value$plusargs("slope=%d", slope_code) || !$value$plusargs("capsel=%d", capsel_code) ||
            !$value$plusargs("tail=%d", tail_code)) begin
            $display("error: give +events +reset +pgood +stop +slope +capsel +tail");
            $finish(0);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: can't open %s", path);
            $finish(0);
        end
        preset_slope  = slope_code[3:0];
        preset_capsel = capsel_code[1:0];
        preset_tail   = tail_code[2:0];
        rst_n = 1'b0;

        fork
            // release reset, then power-good
            begin
                #(reset_at) rst_n = 1'b1;
                #(pgood_at - reset_at) pgood = 1'b1;
            end

            // replay the recorded edges
            begin
                last = 0;
                while (!$feof(file)) begin
                    fields = $fscanf(file, "%d %d %d\n", moment, signal, level);
                    if (fields != 3) begin
                        if (!$feof(file)) begin
                            $display("error: garbled event after %0d events", count);
                            $finish(0);
                        end
                        break;
                    end
                    if (moment < last || signal < 0 || signal > 3 || level < 0 || level > 2) begin
                        $display("error: event %0d out of order or out of range: %0d %0d %0d",
                                 count + 1, moment, signal, level);
                        $finish(0);
                    end
                    if (moment > last) #(moment - last);
                    last = moment;
                    case (signal)
                        0: ref_clk = level_bit(level);
                        1: tap     = level_bit(level);
                        2: up      = level_bit(level);
                        3: dn      = level_bit(level);
                    endcase
                    count++;
                end
                $fclose(file);
            end
        join

        // run on to the end of the recording
        if (stop_at > $time) #(stop_at - $time);
        $display("final band %0d hold %b lock %b unlock %b events %0d at %0d", band, hold, lock, unlock, count, $time);
        $finish(0);
    end
endmodule
