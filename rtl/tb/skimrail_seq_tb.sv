`timescale 1ns / 1ps

module skimrail_seq_tb;

    localparam int FOLLOW = 0;
    localparam int NEVER = 1;
    localparam int ALWAYS = 2;
    localparam int CAL_LIMIT = 128;
    localparam int NORMAL_SAMPLES = 12;
    localparam int CP_DELAY = 5;
    localparam int LATE_RESOLVE = 150;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [6:0] q = '0;
    logic       launch;
    logic       cal;
    logic [6:0] code;
    logic [6:0] dout;
    logic       valid;
    logic       cal_done;
    logic       cal_fail;

    int failures = 0;
    int checks = 0;

    skimrail_seq dut (.*);

    always #50 clk = ~clk;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // lane model
    // The target code is hidden from the sequencer. In calibration lane 3 reads 1 above it and the
    // other lanes read noise that must be ignored. In normal samples the lanes show a thermometer
    // pattern, or now and then a pattern with bubbles that must be passed through unchanged.
    int          target = 64;
    int          mode = FOLLOW;
    int          launches = 0;
    logic [6:0]  presented = '0;
    logic [15:0] noise = 16'hace1;

    always @(posedge launch) begin : lanes
        logic [6:0] settled;
        int         late;

        #(CP_DELAY);
        launches++;
        noise = {noise[14:0], noise[15] ^ noise[13] ^ noise[12] ^ noise[10]};

        if (cal) begin
            settled = noise[6:0];
            case (mode)
                FOLLOW:  settled[3] = (int'(code) > target);
                NEVER:   settled[3] = 1'b0;
                default: settled[3] = 1'b1;
            endcase
        end else if (launches % 5 == 4) begin
            settled = noise[6:0] ^ 7'b0101010;
        end else begin
            settled = 7'((1 << ((launches * 3) % 8)) - 1);
        end
        presented = settled;

        // one lane in three samples resolves late, as a metastable flip-flop would
        late = (launches % 3 == 1) ? launches % 7 : -1;
        if (late >= 0) begin
            q = settled;
            q[late] = ~settled[late];
            #(LATE_RESOLVE);
        end
        q = settled;
    end

    // cycle monitor
    int         since_launch = -1;
    int         valid_in_sample = 0;
    int         cal_launches = 0;
    int         normal_valids = 0;
    logic [6:0] last_code = '0;
    logic       last_done = 1'b0;
    logic       last_fail = 1'b0;
    logic       last_cal = 1'b1;

    always @(negedge clk) begin
        if (!rst_n) begin
            since_launch = -1;
            valid_in_sample = 0;
            cal_launches = 0;
            normal_valids = 0;
        end else begin
            if (launch === 1'b1) begin
                if (since_launch >= 0) begin
                    check(since_launch == 9, $sformatf("launch %0d cycles after the previous one", since_launch + 1));
                end
                since_launch = 0;
                valid_in_sample = 0;
                if (cal === 1'b1) begin
                    cal_launches++;
                end
            end else begin
                check(launch === 1'b0, "launch unknown");
                if (since_launch >= 0) begin
                    since_launch++;
                end
            end

            if (code !== last_code) begin
                check(since_launch == 2, $sformatf("code changed in cycle %0d", since_launch));
            end

            if (valid === 1'b1) begin
                valid_in_sample++;
                check(since_launch == 2, $sformatf("valid in cycle %0d", since_launch));
                check(cal_done === 1'b1, "valid before cal_done");
                check(dout === presented, $sformatf("dout %b, lanes showed %b", dout, presented));
                if (cal_done === 1'b1) begin
                    normal_valids++;
                end
            end

            if (since_launch == 3) begin
                check(valid_in_sample == (cal_done === 1'b1 ? 1 : 0),
                      $sformatf("%0d valid pulses in a sample", valid_in_sample));
            end

            if (cal_done === 1'b1 && last_done === 1'b0) begin
                check(cal_launches == 8, $sformatf("%0d launches with cal before cal_done", cal_launches));
            end
            if (last_done === 1'b1) begin
                check(cal_done === 1'b1, "cal_done fell");
                check(cal_fail === last_fail, "cal_fail changed after cal_done");
            end
            if (last_cal === 1'b0) begin
                check(cal === 1'b0, "cal asserted again");
            end
        end
        last_code = code;
        last_done = cal_done;
        last_fail = cal_fail;
        last_cal = cal;
    end

    // one calibration and a run of normal samples
    task automatic calibrate(input int lane_target, input int lane_mode, input string name);
        int cycles;
        int expected;
        int valids_before;

        target = lane_target;
        mode = lane_mode;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #23;
        check(launch === 1'b0 && cal === 1'b1 && code === 7'd64 && valid === 1'b0
              && cal_done === 1'b0 && cal_fail === 1'b0 && dout === 7'd0, {name, ": reset values"});
        rst_n = 1'b1;

        cycles = 0;
        while (cal_done !== 1'b1 && cycles < 2 * CAL_LIMIT) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        check(cal_done === 1'b1 && cycles <= CAL_LIMIT, $sformatf("%s: cal_done after %0d cycles", name, cycles));

        case (lane_mode)
            NEVER:   expected = 127;
            ALWAYS:  expected = 0;
            default: expected = lane_target;
        endcase
        check(code === 7'(expected), $sformatf("%s: code %0d, expected %0d", name, code, expected));
        check(cal_fail === (expected == 0 || expected == 127), $sformatf("%s: cal_fail %b", name, cal_fail));
        check(cal === 1'b0, {name, ": cal still asserted"});

        valids_before = normal_valids;
        repeat (10 * NORMAL_SAMPLES) @(posedge clk);
        check(normal_valids - valids_before == NORMAL_SAMPLES,
              $sformatf("%s: %0d valid pulses in %0d samples", name, normal_valids - valids_before, NORMAL_SAMPLES));
        check(code === 7'(expected), {name, ": code moved in normal samples"});
    endtask

    initial begin : watchdog
        #20ms;
        failures++;
        $display("FAIL: bench timed out");
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #2 rst_n = 1'b0;
        #3;
        check(launch === 1'b0 && cal === 1'b1, "outputs during reset");

        for (int t = 0; t < 128; t++) begin
            calibrate(t, FOLLOW, $sformatf("target %0d", t));
        end
        calibrate(0, NEVER, "lane 3 never flips");
        calibrate(0, ALWAYS, "lane 3 always flips");

        // reset in the middle of a search, then a clean calibration
        target = 50;
        mode = FOLLOW;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        repeat (41) @(posedge clk);
        #37 rst_n = 1'b0;
        #1 check(launch === 1'b0 && cal === 1'b1 && code === 7'd64 && cal_done === 1'b0, "asynchronous reset mid-search");
        calibrate(77, FOLLOW, "after reset mid-search");

        if (checks < 130 * 150) begin
            failures++;
            $display("FAIL: only %0d checks ran", checks);
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
