// Wake-up case of benches/wake.sp on the model: pd released at 1 us into the full load
`timescale 1ns / 1ps
`include "bias_driver_params.svh"

`ifndef WAKE_CLOAD
`define WAKE_CLOAD 100e-12
`endif

module tb_wake;
    localparam real DT = 0.25e-9;
    localparam real STEP = DT * 1e9;  // ns
    real vdd, iref, viref, vline, vsense;
    real ikick [4];
    logic pd, en, fast;
    real t, vfinal, tset, vpeak;

    // the same parameters, with the wake bench's load
    bias_driver #(`BIAS_DRIVER_PARAMS, .DT(DT), .CLOAD(`WAKE_CLOAD + `LOAD_GATES), .RLINE(`LOAD_RLINE)) dut (
        .vdd, .iref, .pd, .ikick, .viref, .vline, .vsense, .en, .fast);

    `include "reference.svh"

    initial begin
        vdd = dut.VDD_NOM;
        ikick = '{0.0, 0.0, 0.0, 0.0};
        pd = 1'b1;
        tset = 0.0;
        vpeak = -1.0;
        #1000 pd = 1'b0;
    end

    initial begin
        vfinal = 0.0;
        #(STEP / 2);
        forever begin
            t = $realtime;
            if (t > 990.0 && t < 1000.0) vfinal = dut.vg + dut.VOS;  // awake level
            if (t > 1000.0 && (vsense - vfinal > 0.01 * vfinal || vfinal - vsense > 0.01 * vfinal)) tset = t;
            if (t > 1000.0 && vsense > vpeak) vpeak = vsense;
            if (t >= 11000.0) begin
                $display("settle_us = %.6g", (tset - 1000.0) * 1e-3);
                $display("overshoot_mv = %.6g", (vpeak - vfinal) * 1e3);
                $finish;
            end
            #(STEP);
        end
    end
endmodule
