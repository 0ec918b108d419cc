// The model with pd high throughout: the line stays at 0 V, en low, fast high
`timescale 1ns / 1ps
`include "bias_driver_params.svh"

module tb_model_power_down;
    real vdd, iref, viref, vline, vsense, line_max;
    real ikick [4];
    logic pd, en, fast;

    bias_driver #(`BIAS_DRIVER_PARAMS, .CLOAD(`LOAD_CLOAD), .RLINE(`LOAD_RLINE)) dut (
        .vdd, .iref, .pd, .ikick, .viref, .vline, .vsense, .en, .fast);

    initial begin
        vdd = dut.VDD_NOM;
        iref = 20e-6;
        pd = 1'b1;
        ikick = '{0.0, 0.0, 0.0, 0.0};
        line_max = 0.0;
        repeat (20000) begin
            #0.25;
            if (vsense > line_max) line_max = vsense;
            if (vline > line_max) line_max = vline;
        end
        $display("line_max_mv = %g", line_max * 1e3);
        $display("en_high = %0d", en);
        $display("fast_high = %0d", fast);
        $finish;
    end
endmodule
