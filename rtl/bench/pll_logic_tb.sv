// Self-checking testbench of the calibration logic

`timescale 1ns / 1fs

// One case a run, chosen with +case=NAME. Every check prints a line "check NAME pass|fail: detail",
// and the run ends with "case NAME failures = N". Waits are bounded by logic cycles.
module pll_logic_tb;
    localparam real COUNT_HZ = 7.8125e6;
    localparam real READOUT_HZ = 61035.15625;

    logic       rst_n = 1'bx, pgood = 1'b0, reg_we = 1'b0;
    logic [3:0] reg_addr = '0;
    logic [7:0] reg_wdata = '0, reg_rdata;
    logic [3:0] preset_slope = 4'd0;
    logic [1:0] preset_capsel = 2'd3;
    logic [2:0] preset_tail = 3'd4;
    logic [4:0] band;
    logic [2:0] tail;
    logic [3:0] slope;
    logic [1:0] capsel;
    logic       en, hold, lock, unlock, ref_clk, fb, tap, up, dn;

    analog_model model (.band(band), .tail(tail), .slope(slope), .capsel(capsel), .en(en), .hold(hold),
                        .ref_clk(ref_clk), .fb(fb), .tap(tap), .up(up), .dn(dn));

    pll_logic dut (.ref_clk(ref_clk), .tap(tap), .up(up), .dn(dn), .rst_n(rst_n), .pgood(pgood),
                   .preset_slope(preset_slope), .preset_capsel(preset_capsel), .preset_tail(preset_tail),
                   .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
                   .band(band), .tail(tail), .slope(slope), .capsel(capsel), .en(en), .hold(hold),
                   .lock(lock), .unlock(unlock));

    string  name;
    int     failures = 0;
    longint cycles = 0;
    longint cycle_limit = 4_000_000;

    always @(posedge dut.clk) begin
        cycles = cycles + 1;
        if (cycles > cycle_limit) begin
            $display("timeout after %0d logic cycles", cycles);
            $display("case %s failures = %0d", name, failures + 1);
            $finish(2);
        end
    end

    // first lock rise after pgood, in logic cycles
    longint pgood_at = 0, lock_at = -1;

    always @(posedge lock)
        if (lock_at < 0) lock_at = cycles;

    task automatic check(input string what, input bit good, input string detail);
        $display("check %s %s: %s", what, good ? "pass" : "fail", detail);
        if (!good) failures = failures + 1;
    endtask

    // register bus
    task automatic write(input logic [3:0] address, input logic [7:0] data);
        @(negedge dut.clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge dut.clk);
        reg_we = 1'b0;
    endtask

    task automatic read(input logic [3:0] address, output logic [7:0] data);
        @(negedge dut.clk);
        reg_addr = address;
        #1 data = reg_rdata;
    endtask

    task automatic read_count(input logic [3:0] low_address, output int value);
        logic [7:0] b0, b1, b2;
        read(low_address, b0);
        read(low_address + 4'd1, b1);
        read(low_address + 4'd2, b2);
        value = {b2, b1, b0};
    endtask

    task automatic readout_counts(output int cold_low, output int cold_high, output int hot_low, output int hot_high);
        write(4'h9, 8'd0); read_count(4'ha, cold_low);
        write(4'h9, 8'd1); read_count(4'ha, cold_high);
        write(4'h9, 8'd2); read_count(4'ha, hot_low);
        write(4'h9, 8'd3); read_count(4'ha, hot_high);
    endtask

    // wait for a status bit, at most `limit` logic cycles; returns the cycles waited or -1
    task automatic wait_status(input int position, input logic value, input int limit, output int waited);
        logic [7:0] data;
        waited = -1;
        for (int cycle = 0; cycle < limit; cycle++) begin
            read(4'h5, data);
            if (data[position] === value) begin
                waited = cycle;
                break;
            end
        end
    endtask

    task automatic start(input real temperature);
        model.temperature = temperature;
        model.update();
        // a real edge into reset, so every asynchronous reset fires
        #1 rst_n = 1'b1;
        #1 rst_n = 1'b0;
        pgood = 1'b0;
        repeat (4) @(posedge ref_clk);
        rst_n = 1'b1;
        repeat (8) @(posedge ref_clk);
        pgood = 1'b1;
        pgood_at = cycles;
        lock_at = -1;
    endtask

    // the band nearest 4.0 GHz at the hold voltage, by the model
    function automatic int nearest_band();
        real best, error;
        int  code;
        best = 1e30;
        code = 0;
        for (int trial = 0; trial < 32; trial++) begin
            error = model.band_hz(trial) + model.offset_hz - 4.0e9 + compensation_hz();
            if (error < 0) error = -error;
            if (error < best) begin
                best = error;
                code = trial;
            end
        end
        return code;
    endfunction

    function automatic real compensation_hz();
        return (model.drift_code0_hz + model.per_code_hz * slope * capsel / 3.0) * (model.temperature - 32.5) / 145.0;
    endfunction

    function automatic real band_error_signed_hz(input int code);
        return model.band_hz(code) + model.offset_hz + compensation_hz() - 4.0e9;
    endfunction

    function automatic real band_error_hz(input int code);
        real error;
        error = model.band_hz(code) + model.offset_hz + compensation_hz() - 4.0e9;
        return error < 0 ? -error : error;
    endfunction

    // search from power-up, then lock
    task automatic cold_start(input real temperature);
        int waited, expected;
        logic [7:0] data;
        start(temperature);
        wait_status(2, 1'b1, 20000, waited);
        repeat (2) @(posedge dut.clk);
        check("search_done", waited >= 0, $sformatf("search finished %0d cycles after its first poll", waited));
        read(4'h5, data);
        check("search_ok", !data[3], $sformatf("status %08b", data));
        expected = nearest_band();
        check("band", band == expected || band_error_hz(band) <= band_error_hz(expected) + COUNT_HZ,
              $sformatf("band %0d (%.1f MHz off), nearest %0d (%.1f MHz off) at %.0f C", band,
                        band_error_hz(band) / 1e6, expected, band_error_hz(expected) / 1e6, temperature));
        check("released", !hold && en, $sformatf("hold %b en %b", hold, en));
        wait_status(0, 1'b1, 2000, waited);
        check("lock", waited >= 0, $sformatf("lock %0d cycles (%.2f us) after search done, %0d cycles (%.2f us) after pgood",
                                             waited, waited * 0.016, lock_at - pgood_at, (lock_at - pgood_at) * 0.016));
        repeat (1000) @(posedge dut.clk);
        check("lock_holds", lock && !unlock, $sformatf("lock %b unlock %b after 16 us more", lock, unlock));
    endtask

    // cold readout at -40 C, hot at 105 C, then trim
    task automatic calibrate(output int code, output bit failed);
        int waited, cold_low, cold_high, hot_low, hot_high;
        logic [7:0] data;
        model.temperature = -40.0;
        model.update();
        write(4'h0, 8'h02);
        wait_status(6, 1'b1, 140000, waited);
        check("readout_cold", waited >= 0, $sformatf("done after %0d cycles", waited));
        model.temperature = 105.0;
        model.update();
        write(4'h0, 8'h04);
        wait_status(6, 1'b1, 140000, waited);
        check("readout_hot", waited >= 0, $sformatf("done after %0d cycles", waited));
        write(4'h0, 8'h08);
        wait_status(4, 1'b1, 100, waited);
        check("trim_done", waited >= 0, $sformatf("done after %0d cycles", waited));
        read(4'h5, data);
        failed = data[5];
        read(4'h3, data);
        code = data;
        readout_counts(cold_low, cold_high, hot_low, hot_high);
        expect_readout(cold_low, readout_hz(0, -40.0), "count_cold_low");
        expect_readout(cold_high, readout_hz(15, -40.0), "count_cold_high");
        expect_readout(hot_low, readout_hz(0, 105.0), "count_hot_low");
        expect_readout(hot_high, readout_hz(15, 105.0), "count_hot_high");
        $display("trim counts %0d %0d %0d %0d code %0d failed %0d previous %0d",
                 cold_low, hot_low, cold_high, hot_high, code, failed, preset_slope);
    endtask

    task automatic expect_readout(input int count, input real frequency_hz, input string what);
        real expected;
        expected = frequency_hz / READOUT_HZ;
        check(what, count >= $floor(expected) - 1 && count <= $floor(expected) + 1,
              $sformatf("count %0d, expected %.1f from the model's %.3f MHz", count, expected, frequency_hz / 1e6));
    endtask

    // lock monitor windows against the TAP edges since each window started
    localparam logic [1:0] MONITOR = 2'd3;

    bit      watching = 0, stalled = 0, stall_flagged = 0;
    longint  tap_rises = 0, rises_at_go = 0;
    longint  window_from = 0, window_to = 0, stall_from = -1, stall_to = -1, overlap;
    int      windows = 0, stale = 0, stall_windows = 0, stall_accepted = 0, lock_on_stall = 0, grace = 0;
    string   stale_detail = "";

    always @(posedge tap) tap_rises = tap_rises + 1;

    always @(posedge dut.go) begin
        rises_at_go = tap_rises;
        window_from = cycles;
    end

    always @(negedge dut.go) window_to = cycles;

    // cycles of a window's count lost to the stall
    function automatic longint stall_overlap();
        longint from, to;
        if (stall_from < 0) return 0;
        from = stall_from > window_from ? stall_from : window_from;
        to = stalled || stall_to > window_to ? window_to : stall_to;
        return to - from;
    endfunction

    always @(negedge dut.clk)
        if (watching) begin
            // lock and unlock update two cycles after the window's end
            if (grace > 0) grace--;
            else if (stall_flagged && lock) lock_on_stall++;
            if (dut.window_over && dut.job == MONITOR) begin
                windows++;
                if (dut.result > tap_rises - rises_at_go) begin
                    stale++;
                    stale_detail = $sformatf(", read %0d with %0d TAP edges since its start", dut.result,
                                             tap_rises - rises_at_go);
                end
                // a stall of a few cycles costs fewer counts than the tolerance, so only longer ones must fail
                overlap = stall_overlap();
                if (overlap > 8) begin
                    stall_windows++;
                    if (off_target(dut.result) <= 6) stall_accepted++;
                    stall_flagged = 1;
                    grace = 2;
                end else begin
                    stall_flagged = 0;
                end
            end
        end

    function automatic int off_target(input int count);
        return count > 512 ? count - 512 : 512 - count;
    endfunction

    int  waited, code, value, count_now, step_cycle, hold_count, en_count, changed, detector_count;
    bit  failed;
    real fraction;
    logic [7:0] data, status_before;
    logic [13:0] codes_before;

    initial begin
        if (!$value$plusargs("case=%s", name)) name = "cold_start_27";
        $display("case %s", name);
            if (name == "cold_start_m40") cold_start(-40.0);
            else if (name == "cold_start_27") cold_start(27.0);
            else if (name == "cold_start_105") cold_start(105.0);

            // 4.0 GHz placed at a fraction of the step between bands 18 and 19
            else if (name == "band_sweep") begin
                for (int point = 0; point < 7; point++) begin
                    fraction = 0.05 + 0.15 * point;
                    model.offset_hz = 4.0e9 - (model.band_hz(18) - fraction * (model.band_hz(18) - model.band_hz(19)))
                                      - compensation_hz_at(27.0);
                    start(27.0);
                    wait_status(2, 1'b1, 20000, waited);
        repeat (2) @(posedge dut.clk);
                    code = nearest_band();
                    check($sformatf("band_at_%0.2f", fraction),
                          waited >= 0 && (band == code || band_error_hz(band) <= band_error_hz(code) + COUNT_HZ),
                          $sformatf("band %0d (%.1f MHz off), nearest %0d (%.1f MHz off)", band,
                                    band_error_hz(band) / 1e6, code, band_error_hz(code) / 1e6));
                    if (band_error_hz(18) < band_error_hz(19) - 2 * COUNT_HZ ||
                        band_error_hz(19) < band_error_hz(18) - 2 * COUNT_HZ)
                        check($sformatf("nearer_at_%0.2f", fraction), band == code,
                              $sformatf("band %0d, nearer by more than two counts %0d", band, code));
                end
            end

            // 60 MHz of drift at code 0, 7 MHz a code: the trim lands on code 9
            else if (name == "trim_both_ends") begin
                start(27.0);
                wait_status(0, 1'b1, 20000, waited);
                calibrate(code, failed);
                check("trim", !failed && code == 9, $sformatf("code %0d failed %0d", code, failed));
                check("slope_output", slope == code, $sformatf("slope output %0d", slope));
            end

            // compensation of the wrong sign: nothing trims, the preset code stays
            else if (name == "trim_impossible") begin
                preset_slope = 4'd5;
                model.drift_code0_hz = -12.8e6;
                model.per_code_hz = -7e6;
                start(27.0);
                wait_status(0, 1'b1, 20000, waited);
                calibrate(code, failed);
                check("trim", failed && code == 5, $sformatf("code %0d failed %0d", code, failed));
            end

            else if (name == "trim_clamp_pass") begin
                model.drift_code0_hz = -112e6;
                start(27.0);
                wait_status(0, 1'b1, 20000, waited);
                calibrate(code, failed);
                check("trim", !failed && code == 15, $sformatf("code %0d failed %0d", code, failed));
            end

            else if (name == "trim_clamp_fail") begin
                preset_slope = 4'd3;
                model.drift_code0_hz = -120e6;
                start(27.0);
                wait_status(0, 1'b1, 20000, waited);
                calibrate(code, failed);
                check("trim", failed && code == 3, $sformatf("code %0d failed %0d", code, failed));
            end

            else if (name == "tap_low_search" || name == "tap_quarter_search") begin
                model.tap_mode = name == "tap_low_search" ? 1 : 2;
                start(27.0);
                wait_status(2, 1'b1, 20000, waited);
        repeat (2) @(posedge dut.clk);
                check("search_ends", waited >= 0, $sformatf("search done after %0d cycles", waited));
                read(4'h5, data);
                check("search_failed", data[3], $sformatf("status %08b", data));
                read_count(4'h6, value);
                check("count", name == "tap_low_search" ? value == 0 : value >= 120 && value <= 145,
                      $sformatf("last count %0d", value));
                repeat (2000) @(posedge dut.clk);
                check("no_lock", !lock && !hold, $sformatf("lock %b hold %b", lock, hold));
            end

            else if (name == "tap_low_readout" || name == "tap_quarter_readout") begin
                preset_slope = 4'd6;
                start(27.0);
                wait_status(0, 1'b1, 20000, waited);
                calibrate(code, failed);
                model.tap_mode = name == "tap_low_readout" ? 1 : 2;
                write(4'h0, 8'h04);
                wait_status(6, 1'b1, 140000, waited);
                check("readout_ends", waited >= 0, $sformatf("done after %0d cycles", waited));
                write(4'h9, 8'd2);
                read_count(4'ha, value);
                check("count", name == "tap_low_readout" ? value == 0 : value >= 16000 && value <= 16800,
                      $sformatf("hot count at code 0: %0d", value));
                write(4'h0, 8'h08);
                wait_status(4, 1'b1, 100, waited);
                read(4'h5, data);
                check("trim_failed", data[5] && waited >= 0, $sformatf("status %08b", data));
                check("slope_kept", slope == 4'd9, $sformatf("slope %0d kept from the good trim", slope));
            end

            else if (name == "tap_low_lock" || name == "tap_quarter_lock") begin
                start(27.0);
                wait_status(0, 1'b1, 20000, waited);
                check("locked", waited >= 0, "lock before the fault");
                model.tap_mode = name == "tap_low_lock" ? 1 : 2;
                wait_status(1, 1'b1, 1200, waited);
                check("unlock", waited >= 0 && !lock, $sformatf("unlock after %0d cycles, lock %b", waited, lock));
            end

            // about 5.7 MHz left after the search, above and below target, and no pump: lock must never rise
            else if (name == "pump_off_release") begin
                for (int side = 0; side < 2; side++) begin
                    fraction = side == 0 ? 0.3 : 0.7;
                    model.offset_hz = 4.0e9 - (model.band_hz(18) - fraction * (model.band_hz(18) - model.band_hz(19)))
                                      - compensation_hz_at(27.0);
                    model.pump_on = 0;
                    start(27.0);
                    wait_status(2, 1'b1, 20000, waited);
        repeat (2) @(posedge dut.clk);
                    check("residual", band_error_hz(band) >= 5e6,
                          $sformatf("band %0d, %.2f MHz %s target", band, band_error_hz(band) / 1e6,
                                    model.band_hz(band) + model.offset_hz + compensation_hz() > 4.0e9 ? "above" : "below"));
                    count_now = 0;
                    for (int cycle = 0; cycle < 4000; cycle++) begin
                        @(posedge dut.clk);
                        if (lock) count_now++;
                    end
                    check("no_lock", count_now == 0, $sformatf("lock high %0d of 4000 cycles after release", count_now));
                end
            end

            // manual codes: no search at power-up, then a search by command
            else if (name == "manual_then_search") begin
                #1 rst_n = 1'b1;
                #1 rst_n = 1'b0;
                repeat (4) @(posedge ref_clk);
                rst_n = 1'b1;
                repeat (8) @(posedge ref_clk);
                write(4'h0, 8'h10);
                write(4'h1, 8'd7);
                pgood = 1'b1;
                count_now = 0;
                for (int cycle = 0; cycle < 400; cycle++) begin
                    @(posedge dut.clk);
                    if (hold) count_now++;
                end
                read(4'h5, data);
                check("manual", band == 5'd7 && count_now == 0 && !data[2] && en,
                      $sformatf("band %0d, hold high %0d cycles, status %08b", band, count_now, data));
                write(4'h0, 8'h11);
                wait_status(2, 1'b1, 20000, waited);
                repeat (2) @(posedge dut.clk);
                code = nearest_band();
                check("search_command", waited >= 0 && band_error_hz(band) <= band_error_hz(code) + COUNT_HZ,
                      $sformatf("band %0d after the command, nearest %0d", band, code));
                write(4'h5, 8'h02);
                read(4'h5, data);
                check("unlock_clear", !data[1], $sformatf("status %08b after clearing unlock", data));
            end

            // in lock, pump off and the tank moved 20 MHz
            else if (name == "pump_off_lock") begin
                start(27.0);
                wait_status(0, 1'b1, 20000, waited);
                check("locked", waited >= 0, "lock before the step");
                repeat (200) @(posedge dut.clk);
                model.pump_on = 0;
                model.offset_hz = model.offset_hz + 20e6;
                model.update();
                step_cycle = 0;
                while (lock && step_cycle < 200) begin
                    @(posedge dut.clk);
                    step_cycle++;
                end
                check("loss", !lock && unlock && step_cycle <= 62,
                      $sformatf("lock fell %.3f us after the step, unlock %b", step_cycle * 0.016, unlock));
            end

            // pgood lows of 1 and 60 cycles in lock change nothing
            else if (name == "pgood_glitch_lock") begin
                start(27.0);
                wait_status(0, 1'b1, 20000, waited);
                check("locked", waited >= 0, "lock before the glitches");
                repeat (200) @(posedge dut.clk);
                read(4'h5, status_before);
                codes_before = {band, tail, slope, capsel};
                for (int glitch = 0; glitch < 2; glitch++) begin
                    step_cycle = glitch == 0 ? 1 : 60;
                    count_now = 0;
                    en_count = 0;
                    hold_count = 0;
                    changed = 0;
                    for (int cycle = 0; cycle < 1500; cycle++) begin
                        @(negedge dut.clk);
                        if (cycle == 0) pgood = 1'b0;
                        if (cycle == step_cycle) pgood = 1'b1;
                        if (!lock) count_now++;
                        if (!en) en_count++;
                        if (hold) hold_count++;
                        if ({band, tail, slope, capsel} != codes_before) changed++;
                    end
                    read(4'h5, data);
                    check($sformatf("glitch_%0d", step_cycle),
                          count_now == 0 && en_count == 0 && hold_count == 0 && changed == 0 && data == status_before,
                          $sformatf("over 1500 cycles: lock low %0d, en low %0d, hold high %0d, codes changed %0d, status %08b (before %08b)",
                                    count_now, en_count, hold_count, changed, data, status_before));
                end
            end

            // pgood low for 200 cycles in lock: idle, unlock, then a new search and lock
            else if (name == "pgood_drop_lock") begin
                start(27.0);
                wait_status(0, 1'b1, 20000, waited);
                check("locked", waited >= 0, "lock before the drop");
                repeat (200) @(posedge dut.clk);
                code = band;
                step_cycle = -1;
                for (int cycle = 0; cycle < 200; cycle++) begin
                    @(negedge dut.clk);
                    if (cycle == 0) pgood = 1'b0;
                    if (!en && step_cycle < 0) step_cycle = cycle;
                end
                check("idle", step_cycle >= 64 && step_cycle <= 70 && !lock && !hold,
                      $sformatf("en fell %0d cycles after pgood, lock %b hold %b", step_cycle, lock, hold));
                check("unlock", unlock, $sformatf("unlock %b after power was lost in lock", unlock));
                pgood = 1'b1;
                hold_count = 0;
                waited = -1;
                for (int cycle = 0; cycle < 20000; cycle++) begin
                    @(negedge dut.clk);
                    if (hold) hold_count++;
                    if (lock) begin
                        waited = cycle;
                        break;
                    end
                end
                read(4'h5, data);
                check("restart", waited >= 0 && hold_count > 2000 && band == code && data[2] && !data[3],
                      $sformatf("lock %0d cycles after pgood returned, hold high %0d cycles, band %0d (before %0d), status %08b",
                                waited, hold_count, band, code, data));
                check("unlock_kept", data[1] && unlock, $sformatf("status %08b, unlock %b after the restart", data, unlock));
            end

            // TAP stopped for 309 cycles at several points of a lock monitor window, then for 525 cycles, which
            // brings a stale count near target
            else if (name == "tap_stall_monitor") begin
                start(27.0);
                watching = 1;
                for (int point = 0; point < 7; point++) begin
                    value = point == 0 ? 100 : point == 1 ? 300 : point == 2 ? 450 : point == 3 ? 505 : point == 4 ? 511 : point == 5 ? 514 : 300;
                    step_cycle = point == 6 ? 525 : 309;
                    wait_status(0, 1'b1, 20000, waited);
                    write(4'h5, 8'h02);
                    repeat (600) @(posedge dut.clk);
                    windows = 0;
                    stale = 0;
                    stall_windows = 0;
                    stall_accepted = 0;
                    lock_on_stall = 0;
                    stall_flagged = 0;
                    stale_detail = "";
                    @(posedge dut.go);
                    repeat (value) @(posedge dut.clk);
                    model.tap_mode = 1;
                    stall_from = cycles;
                    stalled = 1;
                    repeat (step_cycle) @(posedge dut.clk);
                    model.tap_mode = 0;
                    stall_to = cycles;
                    stalled = 0;
                    waited = -1;
                    for (int cycle = 0; cycle < 4000; cycle++) begin
                        @(negedge dut.clk);
                        if (stall_windows > 0 && lock && !stall_flagged && grace == 0) begin
                            waited = cycle;
                            break;
                        end
                    end
                    check($sformatf("stall_%0d_at_%0d", step_cycle, value),
                          stale == 0 && stall_windows >= 1 && stall_accepted == 0 && lock_on_stall == 0,
                          $sformatf("%0d of %0d windows overlap the stall, %0d accepted, %0d stale counts%s, lock high %0d cycles on them",
                                    stall_windows, windows, stall_accepted, stale, stale_detail, lock_on_stall));
                    check($sformatf("relock_%0d_at_%0d", step_cycle, value), waited >= 0 && unlock,
                          $sformatf("lock back %0d cycles after TAP resumed, unlock %b", waited, unlock));
                    stall_from = -1;
                end
                watching = 0;
            end

            // the tank 60 MHz above target on band 31: the search fails and lock stays low
            else if (name == "search_out_of_range" || name == "search_failed_band_write") begin
                model.offset_hz = 4.06e9 - model.band_hz(31) - compensation_hz_at(27.0);
                start(27.0);
                wait_status(2, 1'b1, 20000, waited);
                repeat (2) @(posedge dut.clk);
                read(4'h5, data);
                read_count(4'h6, value);
                check("search_failed", waited >= 0 && data[3] && band == 5'd31,
                      $sformatf("band %0d, count %0d, status %08b", band, value, data));
                count_now = 0;
                detector_count = 0;
                for (int cycle = 0; cycle < 2000; cycle++) begin
                    @(negedge dut.clk);
                    if (lock) count_now++;
                    if (dut.locked) detector_count++;
                end
                check("no_lock", count_now == 0 && !unlock,
                      $sformatf("lock high %0d of 2000 cycles (detector locked %0d), unlock %b", count_now, detector_count, unlock));

                // the tank back in range, and the host writes the nearest band
                if (name == "search_failed_band_write") begin
                    model.offset_hz = 0.0;
                    model.update();
                    code = nearest_band();
                    write(4'h1, 8'(code));
                    waited = -1;
                    count_now = 0;
                    for (int cycle = 0; cycle < 1000; cycle++) begin
                        @(negedge dut.clk);
                        if (lock && waited < 0) waited = cycle;
                        if (!lock) begin
                            waited = -1;
                            count_now++;
                        end
                    end
                    check("lock_after_write", waited >= 0 && waited <= 313,
                          $sformatf("lock for good %0d cycles (%.2f us) after band %0d was written, low %0d of 1000 cycles",
                                    waited, waited * 0.016, code, count_now));
                    repeat (1000) @(posedge dut.clk);
                    read(4'h5, data);
                    check("lock_holds", lock && data[3], $sformatf("lock %b, status %08b 16 us later", lock, data));
                end
            end

            // the top band step: band 1 nearer to target than band 0, then band 0 nearer
            else if (name == "band_one_nearer") begin
                for (int side = 0; side < 2; side++) begin
                    code = side == 0 ? 1 : 0;
                    model.offset_hz = 4.0e9 + (side == 0 ? -0.7 : 0.5) * COUNT_HZ - model.band_hz(code)
                                      - compensation_hz_at(27.0);
                    start(27.0);
                    wait_status(2, 1'b1, 20000, waited);
                    repeat (2) @(posedge dut.clk);
                    read(4'h5, data);
                    check($sformatf("band_%0d_kept", code), waited >= 0 && band == code && !data[3],
                          $sformatf("band %0d, status %08b, band 0 at %.1f counts, band 1 at %.1f counts", band, data,
                                    (band_error_signed_hz(0) + 4.0e9) / COUNT_HZ, (band_error_signed_hz(1) + 4.0e9) / COUNT_HZ));
                    wait_status(0, 1'b1, 2000, waited);
                    check($sformatf("lock_on_%0d", code), waited >= 0, $sformatf("lock %0d cycles after search done", waited));
                end
            end

            // every readout at 0.8 or 1.2 of the expected count: the trim fails and keeps the preset code
            else if (name == "trim_readout_low" || name == "trim_readout_high") begin
                preset_slope = 4'd5;
                start(27.0);
                wait_status(0, 1'b1, 20000, waited);
                check("locked", waited >= 0, "lock before the readouts");
                model.offset_hz = (name == "trim_readout_low" ? 0.8 : 1.2) * 4.0e9 - model.band_hz(band)
                                  - compensation_hz_at(27.0);
                model.update();
                calibrate(code, failed);
                check("trim", failed && code == 5, $sformatf("code %0d failed %0d", code, failed));
                check("slope_output", slope == 4'd5, $sformatf("slope output %0d", slope));
            end

            else begin
                $display("unknown case %s", name);
                failures = failures + 1;
            end
        $display("case %s failures = %0d", name, failures);
        $display("cycles = %0d", cycles);
        $finish(0);
    end

    // the model's frequency held at 0.9 V on the current band
    function automatic real readout_hz(input int code, input real temperature);
        return model.band_hz(band) + model.offset_hz
               + (model.drift_code0_hz + model.per_code_hz * code * capsel / 3.0) * (temperature - 32.5) / 145.0;
    endfunction

    function automatic real compensation_hz_at(input real temperature);
        return (model.drift_code0_hz + model.per_code_hz * preset_slope * preset_capsel / 3.0) * (temperature - 32.5) / 145.0;
    endfunction
endmodule
