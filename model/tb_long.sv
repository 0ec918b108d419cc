// Long record on the model: the delay line switching at 100 MHz for 1 ms. The cells put the
// transistors' current of one period into each line section (kick_period.txt, one row a step),
// period after period.
`timescale 1ns / 1ps
`include "bias_driver_params.svh"

`ifndef RECORD_CLOAD
`define RECORD_CLOAD 33e-12
`endif

module tb_long;
    localparam real DT = 0.25e-9;
    localparam real STEP = DT * 1e9;
    localparam int STEPS = 40;          // one 10 ns period
    localparam real T_CLOCK = 10.0;     // ns, first period
    localparam real T_END = 1.0e6;      // ns
    real vdd, iref, viref, vline, vsense;
    real ikick [4];
    logic pd, en, fast;
    real kick [STEPS][4];
    real row [4];
    real charge;
    integer file, index, found;
    string line;

    // the main bench's load
    bias_driver #(`BIAS_DRIVER_PARAMS, .DT(DT), .CLOAD(`RECORD_CLOAD + `LOAD_GATES), .RLINE(`LOAD_RLINE)) dut (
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
                found = $sscanf(line, "%f %f %f %f", row[0], row[1], row[2], row[3]);
                for (int k = 0; k < 4; k++) kick[index][k] = row[k];
                if (found != 4) begin
                    $display("FAIL: kick_period.txt row %0d holds %0d values, not 4", index, found);
                    $finish;
                end
                for (int k = 0; k < 4; k++) charge = charge + kick[index][k] * DT;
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
        ikick = '{0.0, 0.0, 0.0, 0.0};
        #(T_CLOCK - STEP / 2);
        forever begin
            for (int n = 0; n < STEPS; n++) begin
                for (int k = 0; k < 4; k++) ikick[k] = kick[n][k];
                #(STEP);
            end
        end
    end

    // each period's mean, least and greatest far end to long_record.txt; every step of the
    // last TAIL ns to long_tail.txt; sampled half a step after the model's update
    localparam real TAIL = 1.0e5;
    integer record, tail;
    real sum, least, most;

    initial begin
        record = $fopen("long_record.txt", "w");
        tail = $fopen("long_tail.txt", "w");
        #(T_CLOCK - STEP / 2);
        $fwrite(record, "# model/tb_long.sv: far end before the clock %.9f V\n", vsense);
        $fwrite(record, "# t_ns mean_v least_v greatest_v, a row a 10 ns period\n");
        $fwrite(tail, "# model/tb_long.sv: t_ns vsense_v, every step\n");
        forever begin
            sum = 0.0;
            least = 10.0;
            most = -10.0;
            for (int n = 0; n < STEPS; n++) begin
                sum = sum + vsense;
                if (vsense < least) least = vsense;
                if (vsense > most) most = vsense;
                if ($realtime >= T_END - TAIL) $fwrite(tail, "%.3f %.9f\n", $realtime, vsense);
                #(STEP);
            end
            $fwrite(record, "%.3f %.9f %.9f %.9f\n", $realtime - STEPS * STEP, sum / STEPS, least, most);
            if ($realtime >= T_END) begin
                $fclose(record);
                $fclose(tail);
                $finish;
            end
        end
    end
endmodule
