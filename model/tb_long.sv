// Long record on the model: the delay line switching at 100 MHz for 1 ms. The cells put the
// transistors' current of one period (kick_period.txt, one value a step) into the far end,
// period after period. Writes the far end every 1 ns to long_record.txt.
`timescale 1ns / 1ps
`include "bias_driver_params.svh"

module tb_long;
    localparam real DT = 0.25e-9;
    localparam real STEP = DT * 1e9;
    localparam int STEPS = 40;          // one 10 ns period
    localparam real T_CLOCK = 10.0;     // ns, first period
    localparam real T_END = 1.0e6;      // ns
    real vdd, iref, ikick, viref, vline, vsense;
    logic pd, en, fast;
    real kick [STEPS];
    real charge;
    integer file, index, found;
    string line;

    bias_driver #(`BIAS_DRIVER_PARAMS, .DT(DT), .CLOAD(`LOAD_CLOAD), .RLINE(`LOAD_RLINE)) dut (
        .vdd, .iref, .pd, .ikick, .viref, .vline, .vsense, .en, .fast);

    `include "reference.svh"

    initial begin
        file = $fopen("kick_period.txt", "r");
        if (file == 0) begin
            $display("FAIL: no kick_period.txt");
            $finish;
        end
        index = 0;
        charge = 0.0;
        while (index < STEPS && !$feof(file)) begin
            found = $fgets(line, file);
            if (found > 0 && line.substr(0, 0) != "#") begin
                found = $sscanf(line, "%f", kick[index]);
                charge = charge + kick[index] * DT;
                index = index + 1;
            end
        end
        $fclose(file);
        if (index != STEPS) begin
            $display("FAIL: kick_period.txt holds %0d values, not %0d", index, STEPS);
            $finish;
        end
        $display("charge_period_fc = %.6g", charge * 1e15);
    end

    // the period's current, in step with the model's updates
    initial begin
        vdd = dut.VDD_NOM;
        pd = 1'b0;
        ikick = 0.0;
        #(T_CLOCK - STEP / 2);
        forever begin
            for (int k = 0; k < STEPS; k++) begin
                ikick = kick[k];
                #(STEP);
            end
        end
    end

    initial begin
        file = $fopen("long_record.txt", "w");
        $fwrite(file, "# t_ns vsense_v, model/tb_long.sv\n");
        #0.5;
        forever begin
            $fwrite(file, "%.1f %.9f\n", $realtime, vsense);
            if ($realtime >= T_END) begin
                $fclose(file);
                $finish;
            end
            #1;
        end
    end
endmodule
