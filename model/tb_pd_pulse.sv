// pd-pulse case of benches/model/pd_pulse.sp on the model: pd high from 1 us to 4 us, 10 pF
`timescale 1ns / 1ps
`include "bias_driver_params.svh"

module tb_pd_pulse;
    localparam real DT = 0.25e-9;
    localparam real STEP = DT * 1e9;  // ns
    real vdd, iref, viref, vline, vsense;
    real ikick [4];
    logic pd, en, fast;
    real t, v0, tback, vstep;

    bias_driver #(`BIAS_DRIVER_PARAMS, .DT(DT), .CLOAD(10e-12 + `LOAD_GATES), .RLINE(`LOAD_RLINE)) dut (
        .vdd, .iref, .pd, .ikick, .viref, .vline, .vsense, .en, .fast);

    `include "reference.svh"

    initial begin
        vdd = dut.VDD_NOM;
        ikick = '{0.0, 0.0, 0.0, 0.0};
        pd = 1'b0;
        #1000 pd = 1'b1;
        #3000 pd = 1'b0;
    end

    // samples half a step after the model's update
    initial begin
        tback = 0.0;
        vstep = 10.0;
        #(STEP / 2);
        forever begin
            t = $realtime;
            if (t <= 990.0) v0 = vsense;
            if (t > 4000.0 && (vsense - v0 > 1e-3 || v0 - vsense > 1e-3)) tback = t;
            if (t >= 5000.0 && vsense < vstep) vstep = vsense;
            if (t >= 14000.0) begin
                $display("residual_mv = %.6g", (vsense - v0) * 1e3);
                $display("release_step_mv = %.6g", (vstep - v0) * 1e3);
                // a return only if the far end ends inside the band
                if (vsense - v0 < 1e-3 && v0 - vsense < 1e-3)
                    $display("pd_return_us = %.6g", (tback - 4000.0) * 1e-3);
                else
                    $display("pd_return_us: none, the far end is still outside 1 mV at 14 us");
                $finish;
            end
            #(STEP);
        end
    end
endmodule
