// Kickback case of benches/kickback.sp on the model: 0.5 pC at the far end at 1 us
`timescale 1ns / 1ps
`include "bias_driver_params.svh"

module tb_kickback;
    localparam real DT = 0.25e-9;
    localparam real STEP = DT * 1e9;  // ns
    real vdd, iref, viref, vline, vsense;
    real ikick [4];
    logic pd, en, fast;
    real t, v0, vg0, vpeak, vlow, trec;

    bias_driver #(`BIAS_DRIVER_PARAMS, .DT(DT), .CLOAD(`LOAD_CLOAD), .RLINE(`LOAD_RLINE)) dut (.vdd, .iref, .pd, .ikick, .viref, .vline, .vsense, .en, .fast);

    `include "reference.svh"

    initial begin
        vdd = dut.VDD_NOM;
        pd = 1'b0;
        ikick = '{0.0, 0.0, 0.0, 0.0};
        vpeak = -1.0;
        vlow = 10.0;
        trec = 0.0;
        #(1000.0 - STEP / 2) ikick[3] = 0.5e-3;   // 0.5 mA for 1 ns at the far end
        #1 ikick[3] = 0.0;
    end

    // samples half a step after the model's update
    initial begin
        #(STEP / 2);
        forever begin
            t = $realtime;
            if (t <= 990.0) begin
                v0 = vsense;
                vg0 = dut.vg;
            end
            if (t >= 1000.0 && t <= 1200.0 && vsense > vpeak) vpeak = vsense;
            if (t >= 1000.0 && vsense < vlow) vlow = vsense;
            if (t > 1001.0 && (vsense - v0 > 1e-3 || v0 - vsense > 1e-3)) trec = t;
            if (t >= 6000.0) begin
                $display("recovery_us = %.6g", (trec - 1000.0) * 1e-3);
                $display("overshoot_pct = %.6g", 100.0 * (v0 > vlow ? v0 - vlow : 0.0) / (vpeak - v0));
                $display("disturbance_mv = %.6g", (vpeak - v0) * 1e3);
                $display("undershoot_mv = %.6g", (v0 > vlow ? v0 - vlow : 0.0) * 1e3);
                $display("error_mv = %.6g", (v0 - vg0) * 1e3);
                $finish;
            end
            #(STEP);
        end
    end
endmodule
