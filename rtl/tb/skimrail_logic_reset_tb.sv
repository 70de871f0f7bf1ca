`timescale 1ns / 1ps

module skimrail_logic_reset_tb;

    localparam int RESET_CYCLES = 6;
    localparam int RUN_CYCLES = 250;
    localparam int TARGET = 37;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [6:0] q = '0;
    logic       recal = 1'b0;
    logic       override_en = 1'b0;
    logic [6:0] override_code = 7'd90;
    logic       track_en = 1'b0;
    logic [1:0] track_interval = 2'd0;
    logic [2:0] droop_level = 3'd5;
    logic       minimum_read = 1'b0;
    logic       launch;
    logic       cal;
    logic [6:0] code;
    logic [6:0] dout;
    logic       valid;
    logic       cal_done;
    logic       cal_fail;
    logic [2:0] count;
    logic       droop;
    logic [2:0] minimum;

    int unknown_outputs = 0;
    int samples = 0;

    skimrail_logic dut (.*);

    always #50 clk = ~clk;

    // lanes settle a few ns after each launch, lane 3 reading 1 above the target code
    always @(posedge launch) begin
        #5;
        q = 7'b0001111;
        q[3] = (int'(code) > TARGET);
    end

    task automatic sample(input string phase);
        logic [29:0] outputs;

        outputs = {launch, cal, code, dout, valid, cal_done, cal_fail, count, droop, minimum};
        samples++;
        if ($isunknown(outputs)) begin
            unknown_outputs++;
            $display("unknown output %b at %0t ns, %s", outputs, $time, phase);
        end
    endtask

    // run with reset asserted, then released between clock edges; the run reads the minimum
    // now and then, tracks at every fourth sample, and asks for one recalibration under override
    task automatic reset_and_run(input string name);
        rst_n = 1'b0;
        repeat (RESET_CYCLES) begin
            @(negedge clk);
            sample({name, ", reset asserted"});
        end
        #13 rst_n = 1'b1;
        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            @(negedge clk);
            sample({name, ", running"});
            minimum_read = (cycle % 23 == 0);
            recal = (cycle == 120);
            override_en = (cycle >= 110 && cycle < 160);
            track_en = (cycle >= 60 && cycle < 230);
            @(posedge clk);
            #1 sample({name, ", after an edge"});
        end
        minimum_read = 1'b0;
        recal = 1'b0;
        override_en = 1'b0;
        track_en = 1'b0;
    endtask

    initial begin : watchdog
        #1ms;
        $fatal(1, "reset bench timed out");
    end

    initial begin
        // power-up with reset low before the first clock edge
        #1 rst_n = 1'b0;
        #2 sample("power-up, reset asserted");
        reset_and_run("first reset");

        // reset again in the middle of normal samples
        #37;
        reset_and_run("second reset");

        if (samples != 1 + 2 * (RESET_CYCLES + 2 * RUN_CYCLES)) begin
            $fatal(1, "only %0d samples taken", samples);
        end
        if (cal_done !== 1'b1) begin
            $fatal(1, "calibration never finished, the bench did not exercise the sequencer");
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
