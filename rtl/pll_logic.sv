// PLL calibration logic

`timescale 1ns / 1ps

module pll_logic (
    input  logic       ref_clk,
    input  logic       tap,
    input  logic       up,
    input  logic       dn,
    input  logic       rst_n,
    input  logic       pgood,
    input  logic [3:0] preset_slope,
    input  logic [1:0] preset_capsel,
    input  logic [2:0] preset_tail,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic [4:0] band,
    output logic [2:0] tail,
    output logic [3:0] slope,
    output logic [1:0] capsel,
    output logic       en,
    output logic       hold,
    output logic       lock,
    output logic       unlock
);
    // timing in logic cycles of 16 ns
    // vcomp's low-pass needs about 5 us after the bias starts, so the oscillator waits 6 us
    localparam int POWER_CYCLES   = 375;
    localparam int SETTLE_CYCLES  = 32;
    localparam int SEARCH_WINDOW  = 512;
    localparam int READOUT_WINDOW = 65536;
    localparam int RETURN_CYCLES  = 16;
    localparam int TARGET         = 512;
    localparam int TOLERANCE      = 6;
    localparam int WIDTH          = 18;
    localparam int PGOOD_CYCLES   = 64;

    // register addresses
    localparam logic [3:0] CONTROL = 4'h0, BAND = 4'h1, TAIL = 4'h2, SLOPE = 4'h3, CAPSEL = 4'h4,
                           STATUS = 4'h5, COUNT0 = 4'h6, COUNT1 = 4'h7, COUNT2 = 4'h8,
                           SELECT = 4'h9, READ0 = 4'ha, READ1 = 4'hb, READ2 = 4'hc;

    typedef enum logic [2:0] {LOAD, IDLE, POWER, SETTLE, COUNT, COLLECT} state_t;
    typedef enum logic [1:0] {SEARCH, READ_COLD, READ_HOT, MONITOR} job_t;

    logic clk, reset_first, reset_n;

    // logic clock at REF / 2
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) clk <= 1'b0;
        else        clk <= ~clk;

    // release the logic's reset on its own clock
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_n, reset_first} <= 2'b00;
        else        {reset_n, reset_first} <= {reset_first, 1'b1};

    // TAP counter and its handshake
    logic             go, done_tap, done, acknowledged;
    logic [WIDTH-1:0] tap_count;

    tap_counter #(.WIDTH(WIDTH)) counter (.tap(tap), .rst_n(rst_n), .go(go), .done(done_tap), .count(tap_count));
    sync2 done_sync (.clk(clk), .rst_n(reset_n), .d(done_tap), .q(done));

    // lock samples on delayed REF and TAP edges
    logic ref_late, tap_late, tracking, detector_locked, locked;

    edge_delay ref_delay (.source(ref_clk), .late(ref_late));
    edge_delay tap_delay (.source(tap), .late(tap_late));
    lock_detect detector (.ref_late(ref_late), .tap_late(tap_late), .rst_n(rst_n), .enable(tracking),
                          .up(up), .dn(dn), .locked(detector_locked));
    sync2 locked_sync (.clk(clk), .rst_n(reset_n), .d(detector_locked), .q(locked));

    // supplies good, ignoring lows shorter than PGOOD_CYCLES
    logic pgood_seen, power_held, powered;
    logic [$clog2(PGOOD_CYCLES)-1:0] pgood_low;

    sync2 pgood_sync (.clk(clk), .rst_n(reset_n), .d(pgood), .q(pgood_seen));

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            power_held <= 1'b0;
            pgood_low  <= '0;
        end else if (pgood_seen) begin
            power_held <= 1'b1;
            pgood_low  <= '0;
        end else if (power_held) begin
            pgood_low <= pgood_low + 1'b1;
            if (pgood_low == PGOOD_CYCLES - 2) power_held <= 1'b0;
        end

    // The rise passes at once, so the filter adds no delay at power-up. powered falls in the 64th cycle
    // of a low, so shorter lows go unseen.
    assign powered = pgood_seen || power_held;

    // registers
    logic [4:0]       band_reg, trial, code;
    logic [2:0]       tail_reg;
    logic [3:0]       slope_reg;
    logic [1:0]       capsel_reg, select;
    logic             manual;
    logic             search_done, search_failed, trim_done, trim_failed, readout_done;
    logic [WIDTH-1:0] last_count, kept_count, cold_low, cold_high, hot_low, hot_high;

    state_t           state;
    job_t             job;
    logic [16:0]      timer;
    logic [2:0]       bit_index;
    logic             final_window, kept_any, high_slope, tap_bad, holding, armed, lock_barred;

    logic trim_start, trim_busy, trim_finished, trim_rejected;
    logic [3:0] trim_code;

    trim_rule #(.WIDTH(WIDTH)) trimmer (
        .clk(clk), .rst_n(reset_n), .start(trim_start),
        .cold_low(cold_low), .hot_low(hot_low), .cold_high(cold_high), .hot_high(hot_high),
        .busy(trim_busy), .done(trim_finished), .failed(trim_rejected), .code(trim_code));

    logic write_control, write_status;
    assign write_control = reg_we && reg_addr == CONTROL;
    assign write_status  = reg_we && reg_addr == STATUS;

    logic command_search, command_cold, command_hot, command_trim, accepting;
    assign accepting      = job == MONITOR && (state == COUNT || state == COLLECT);
    assign command_search = write_control && reg_wdata[0] && accepting;
    assign command_cold   = write_control && reg_wdata[1] && accepting && !reg_wdata[0];
    assign command_hot    = write_control && reg_wdata[2] && accepting && !reg_wdata[0] && !reg_wdata[1];
    assign command_trim   = write_control && reg_wdata[3] && !trim_busy && job == MONITOR;
    assign trim_start     = command_trim;

    function automatic logic [WIDTH-1:0] distance(input logic [WIDTH-1:0] count);
        return count > TARGET ? count - TARGET : TARGET - count;
    endfunction

    // the window's count, or zero when done did not return in time
    logic             window_over;
    logic [WIDTH-1:0] result;
    assign window_over = state == COLLECT && ((done && acknowledged) || timer == 0);
    assign result      = done && acknowledged ? tap_count : '0;

    // sequencer
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state         <= LOAD;
            job           <= MONITOR;
            timer         <= '0;
            go            <= 1'b0;
            acknowledged  <= 1'b0;
            armed         <= 1'b0;
            en            <= 1'b0;
            holding       <= 1'b0;
            tracking      <= 1'b0;
            tap_bad       <= 1'b0;
            lock_barred   <= 1'b0;
            trial         <= '0;
            code          <= '0;
            bit_index     <= '0;
            final_window  <= 1'b0;
            kept_any      <= 1'b0;
            kept_count    <= '0;
            high_slope    <= 1'b0;
            last_count    <= '0;
            cold_low      <= '0;
            cold_high     <= '0;
            hot_low       <= '0;
            hot_high      <= '0;
            band_reg      <= '0;
            tail_reg      <= '0;
            slope_reg     <= '0;
            capsel_reg    <= '0;
            manual        <= 1'b0;
            select        <= '0;
            search_done   <= 1'b0;
            search_failed <= 1'b0;
            readout_done  <= 1'b0;
            trim_done     <= 1'b0;
            trim_failed   <= 1'b0;
        end else begin
            // register writes, overridden below by the sequencer's own results
            if (reg_we)
                case (reg_addr)
                    CONTROL: manual     <= reg_wdata[4];
                    BAND: begin
                        band_reg    <= reg_wdata[4:0];
                        lock_barred <= 1'b0;
                    end
                    TAIL:    tail_reg   <= reg_wdata[2:0];
                    SLOPE:   slope_reg  <= reg_wdata[3:0];
                    CAPSEL:  capsel_reg <= reg_wdata[1:0];
                    SELECT:  select     <= reg_wdata[1:0];
                    default: ;
                endcase

            if (trim_start) trim_done <= 1'b0;
            if (trim_finished) begin
                trim_done   <= 1'b1;
                trim_failed <= trim_rejected;
                if (!trim_rejected) slope_reg <= trim_code;
            end

            // Take the start as acknowledged only when done is seen high and then low in this window. A done
            // already low at the start is left from a window whose counter stopped with its old count.
            if (state == COUNT) begin
                if (done)       armed        <= 1'b1;
                else if (armed) acknowledged <= 1'b1;
            end

            case (state)
                LOAD: begin
                    tail_reg   <= preset_tail;
                    slope_reg  <= preset_slope;
                    capsel_reg <= preset_capsel;
                    state      <= IDLE;
                end

                IDLE:
                    if (powered) begin
                        state <= POWER;
                        en    <= 1'b1;
                        timer <= 17'(POWER_CYCLES - 1);
                    end

                POWER:
                    if (timer != 0)
                        timer <= timer - 1'b1;
                    else if (manual) begin
                        lock_barred <= 1'b0;
                        start_tracking();
                    end else
                        start_search();

                SETTLE:
                    if (timer != 0)
                        timer <= timer - 1'b1;
                    else
                        start_window(job == SEARCH ? SEARCH_WINDOW : READOUT_WINDOW);

                COUNT:
                    if (command_search)
                        start_search();
                    else if (command_cold || command_hot)
                        start_readout(command_hot);
                    else if (timer != 0)
                        timer <= timer - 1'b1;
                    else begin
                        go    <= 1'b0;
                        state <= COLLECT;
                        timer <= 17'(RETURN_CYCLES - 1);
                    end

                COLLECT:
                    if (command_search)
                        start_search();
                    else if (command_cold || command_hot)
                        start_readout(command_hot);
                    else if (window_over) begin
                        last_count <= result;
                        case (job)
                            SEARCH:   search_step(result);
                            MONITOR: begin
                                tap_bad <= distance(result) > TOLERANCE;
                                start_window(SEARCH_WINDOW);
                            end
                            default:  readout_step(result);
                        endcase
                    end else
                        timer <= timer - 1'b1;

                default: state <= IDLE;
            endcase

            // power lost: drop everything
            if (!powered && state != LOAD) begin
                state    <= IDLE;
                en       <= 1'b0;
                holding  <= 1'b0;
                go       <= 1'b0;
                tracking <= 1'b0;
                job      <= MONITOR;
            end
        end

    task automatic start_window(input int cycles);
        state        <= COUNT;
        go           <= 1'b1;
        armed        <= 1'b0;
        acknowledged <= 1'b0;
        timer        <= 17'(cycles - 1);
    endtask

    task automatic start_settle();
        state <= SETTLE;
        go    <= 1'b0;
        timer <= 17'(SETTLE_CYCLES - 1);
    endtask

    task automatic start_tracking();
        job      <= MONITOR;
        holding  <= 1'b0;
        tracking <= 1'b1;
        tap_bad  <= 1'b0;
        start_window(SEARCH_WINDOW);
    endtask

    task automatic start_search();
        job           <= SEARCH;
        holding       <= 1'b1;
        tracking      <= 1'b0;
        search_done   <= 1'b0;
        search_failed <= 1'b0;
        code          <= '0;
        trial         <= 5'b10000;
        bit_index     <= 3'd4;
        kept_any      <= 1'b0;
        final_window  <= 1'b0;
        start_settle();
    endtask

    task automatic start_readout(input logic hot);
        if (hot) job <= READ_HOT;
        else     job <= READ_COLD;
        holding      <= 1'b1;
        tracking     <= 1'b0;
        high_slope   <= 1'b0;
        readout_done <= 1'b0;
        start_settle();
    endtask

    // binary steps keep a bit while the count is above target, then c or c + 1, whichever is nearer
    task automatic search_step(input logic [WIDTH-1:0] count);
        logic [4:0]       next_code;
        logic [4:0]       chosen;
        logic [WIDTH-1:0] chosen_count;
        logic             above;
        above = count > TARGET;
        if (!final_window) begin
            next_code = above ? trial : code;
            code <= next_code;
            if (above) begin
                kept_any   <= 1'b1;
                kept_count <= count;
            end
            if (bit_index != 0) begin
                bit_index <= bit_index - 1'b1;
                trial     <= next_code | (5'd1 << (bit_index - 1'b1));
                start_settle();
            end else if (above) begin
                // bit 0 kept: c + 1 still to count, unless c is the last band
                if (trial == 5'd31)
                    finish_search(5'd31, count);
                else begin
                    final_window <= 1'b1;
                    trial        <= trial + 1'b1;
                    start_settle();
                end
            end else if (kept_any) begin
                // bit 0 dropped: the trial just counted is c + 1
                if (distance(count) < distance(kept_count))
                    finish_search(trial, count);
                else
                    finish_search(code, kept_count);
            end else begin
                // nothing kept: band 1 was the last trial, so keep its count for band 0 to be compared with
                kept_count   <= count;
                final_window <= 1'b1;
                trial        <= 5'd0;
                start_settle();
            end
        end else begin
            if (!kept_any && distance(count) <= distance(kept_count)) begin
                chosen       = 5'd0;
                chosen_count = count;
            end else if (!kept_any) begin
                chosen       = 5'd1;
                chosen_count = kept_count;
            end else if (distance(count) < distance(kept_count)) begin
                chosen       = trial;
                chosen_count = count;
            end else begin
                chosen       = code;
                chosen_count = kept_count;
            end
            finish_search(chosen, chosen_count);
        end
    endtask

    task automatic finish_search(input logic [4:0] chosen, input logic [WIDTH-1:0] count);
        band_reg      <= chosen;
        search_done   <= 1'b1;
        search_failed <= distance(count) > TOLERANCE;
        lock_barred   <= distance(count) > TOLERANCE;
        start_tracking();
    endtask

    // slope code 0, then 15, at one temperature end
    task automatic readout_step(input logic [WIDTH-1:0] count);
        if (!high_slope) begin
            if (job == READ_HOT) hot_low <= count;
            else                 cold_low <= count;
            high_slope <= 1'b1;
            start_settle();
        end else begin
            if (job == READ_HOT) hot_high <= count;
            else                 cold_high <= count;
            readout_done <= 1'b1;
            start_tracking();
        end
    endtask

    // lock and the sticky loss of lock
    // A failed search bars lock until the host writes the band or the logic starts from manual codes. Every
    // fall of lock sets unlock except one caused by a host search or readout, which raises holding in the
    // cycle that it stops tracking.
    logic healthy;
    assign healthy = tracking && locked && !tap_bad && !lock_barred;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            lock   <= 1'b0;
            unlock <= 1'b0;
        end else begin
            lock <= healthy;
            if (write_status && reg_wdata[1])
                unlock <= 1'b0;
            else if (lock && !healthy && !holding)
                unlock <= 1'b1;
        end

    // codes and hold to the analog blocks, changing together
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            hold   <= 1'b0;
            band   <= '0;
            tail   <= '0;
            slope  <= '0;
            capsel <= '0;
        end else begin
            hold   <= holding;
            band   <= job == SEARCH && holding ? trial : band_reg;
            tail   <= tail_reg;
            slope  <= (job == READ_COLD || job == READ_HOT) && holding ? {4{high_slope}} : slope_reg;
            capsel <= capsel_reg;
        end

    // register reads
    logic [WIDTH-1:0] selected;
    always @*
        case (select)
            2'd0:    selected = cold_low;
            2'd1:    selected = cold_high;
            2'd2:    selected = hot_low;
            default: selected = hot_high;
        endcase

    always @*
        case (reg_addr)
            CONTROL: reg_rdata = {holding || trim_busy, 2'b00, manual, 4'b0000};
            BAND:    reg_rdata = {3'b000, band_reg};
            TAIL:    reg_rdata = {5'b00000, tail_reg};
            SLOPE:   reg_rdata = {4'b0000, slope_reg};
            CAPSEL:  reg_rdata = {6'b000000, capsel_reg};
            STATUS:  reg_rdata = {holding || trim_busy, readout_done, trim_failed, trim_done,
                                  search_failed, search_done, unlock, lock};
            COUNT0:  reg_rdata = last_count[7:0];
            COUNT1:  reg_rdata = last_count[15:8];
            COUNT2:  reg_rdata = {{(24 - WIDTH){1'b0}}, last_count[WIDTH-1:16]};
            SELECT:  reg_rdata = {6'b000000, select};
            READ0:   reg_rdata = selected[7:0];
            READ1:   reg_rdata = selected[15:8];
            READ2:   reg_rdata = {{(24 - WIDTH){1'b0}}, selected[WIDTH-1:16]};
            default: reg_rdata = 8'h00;
        endcase
endmodule
