// Behavioural analog side for the logic testbenches

`timescale 1ns / 1fs

// The oscillator is a phase accumulator in feedback cycles (VCO / 32). Its frequency only changes at
// events (codes, hold, temperature, pump charge), so the next FB edge is rescheduled at each of them.
module analog_model (
    input  logic [4:0] band,
    input  logic [2:0] tail,
    input  logic [3:0] slope,
    input  logic [1:0] capsel,
    input  logic       en,
    input  logic       hold,
    output logic       ref_clk,
    output logic       fb,
    output logic       tap,
    output logic       up,
    output logic       dn
);
    // tank: band 0 at 4.40 GHz, band 31 at 3.78 GHz, about 19 MHz a step near 4.0 GHz
    localparam real TOP_HZ      = 4.40e9;
    localparam real BAND_CAP    = 0.011451;
    localparam real KVCO        = 165e6;
    localparam real HOLD_VOLTS  = 0.9;
    localparam real PUMP_AMPS   = 100e-6;
    localparam real R1          = 29e3;
    localparam real CAP_TOTAL   = 21.23e-12;
    localparam real RESET_NS    = 0.42;
    localparam real REF_HALF_NS = 4.0;

    // set by the testbench
    real temperature    = 27.0;
    real offset_hz      = 0.0;
    real drift_code0_hz = -60e6;
    real per_code_hz    = 7e6;
    bit  pump_on        = 1;
    int  tap_mode       = 0;       // 0 normal, 1 held low, 2 quarter rate

    real  vctrl = HOLD_VOLTS;
    real  phase = 0.0;             // FB cycles at anchor
    real  anchor_ns = 0.0;
    real  fb_hz = 0.0;
    longint half_cycles = 0;       // FB half cycles emitted
    int   tap_edges = 0;
    event retuned;

    function automatic real band_hz(input int code);
        return TOP_HZ / $sqrt(1.0 + BAND_CAP * code);
    endfunction

    function automatic real vco_hz();
        real compensation;
        compensation = (drift_code0_hz + per_code_hz * slope * capsel / 3.0) * (temperature - 32.5) / 145.0;
        return band_hz(band) + offset_hz + compensation + KVCO * (vctrl - HOLD_VOLTS);
    endfunction

    function automatic real phase_now();
        return phase + fb_hz * ($realtime - anchor_ns) * 1e-9;
    endfunction

    // move the anchor to now, add a phase kick, take the new frequency
    task automatic retune(input real kick);
        phase     = phase_now() + kick;
        anchor_ns = $realtime;
        if (hold) vctrl = HOLD_VOLTS;
        fb_hz     = en ? vco_hz() / 32.0 : 0.0;
        -> retuned;
    endtask

    task automatic update();
        retune(0.0);
    endtask

    always @(band or slope or capsel or en or hold) retune(0.0);

    // reference
    initial ref_clk = 1'b0;
    always #(REF_HALF_NS) ref_clk = ~ref_clk;

    // FB edges at every half cycle of phase
    initial begin
        fb  = 1'b0;
        tap = 1'b0;
    end

    always begin : fb_timer
        real wait_ns;
        if (fb_hz <= 0.0)
            @(retuned);
        else begin
            wait_ns = ((half_cycles + 1) / 2.0 - phase_now()) / fb_hz * 1e9;
            if (wait_ns > 0.0) #(wait_ns);
            half_cycles = half_cycles + 1;
            fb = half_cycles % 2 == 0;
            if (fb) begin
                tap_edges = tap_edges + 1;
                case (tap_mode)
                    1:       tap = 1'b0;
                    2:       if (tap_edges % 4 == 0) tap = ~tap;
                    default: tap = ~tap;
                endcase
            end
        end
    end

    always @(retuned) disable fb_timer;

    // tristate detector with a delayed reset
    realtime up_start, dn_start;
    initial begin
        up = 1'b0;
        dn = 1'b0;
    end

    always @(posedge ref_clk) begin
        up = 1'b1;
        up_start = $realtime;
        if (dn) detector_reset();
    end

    always @(posedge fb) begin
        dn = 1'b1;
        dn_start = $realtime;
        if (up) detector_reset();
    end

    // charge from the overlap difference: integral path into the capacitors, proportional path as a phase kick
    task automatic detector_reset();
        real net_s;
        #(RESET_NS);
        net_s = (dn_start - up_start) * 1e-9;
        up = 1'b0;
        dn = 1'b0;
        if (pump_on && !hold && en) begin
            vctrl = vctrl + PUMP_AMPS * net_s / CAP_TOTAL;
            retune(KVCO * PUMP_AMPS * R1 * net_s / 32.0);
        end
    endtask
endmodule
