// ngspice d_cosim wrapper of the calibration logic

`timescale 1ns / 1ps

// Vectors, bit 0 first:
// inputs   0 ref_clk, 1 tap, 2 up, 3 dn, 4 rst_n, 5 pgood, 6 reg_we, 7-10 reg_addr, 11-18 reg_wdata,
//          19-22 preset_slope, 23-24 preset_capsel, 25-27 preset_tail
// outputs  0-7 reg_rdata, 8-12 band, 13-15 tail, 16-19 slope, 20-21 capsel, 22 en, 23 hold, 24 lock,
//          25 unlock
module pll_logic_cosim (
    input  logic [27:0] inputs,
    output logic [25:0] outputs
);
    pll_logic logic_core (
        .ref_clk(inputs[0]), .tap(inputs[1]), .up(inputs[2]), .dn(inputs[3]), .rst_n(inputs[4]),
        .pgood(inputs[5]), .reg_we(inputs[6]), .reg_addr(inputs[10:7]), .reg_wdata(inputs[18:11]),
        .preset_slope(inputs[22:19]), .preset_capsel(inputs[24:23]), .preset_tail(inputs[27:25]),
        .reg_rdata(outputs[7:0]), .band(outputs[12:8]), .tail(outputs[15:13]), .slope(outputs[19:16]),
        .capsel(outputs[21:20]), .en(outputs[22]), .hold(outputs[23]), .lock(outputs[24]),
        .unlock(outputs[25]));
endmodule
