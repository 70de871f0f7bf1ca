`timescale 1ns / 1ps

module skimrail_logic_tb;

    localparam int FOLLOW = 0;
    localparam int NEVER = 1;
    localparam int ALWAYS = 2;
    localparam int CAL_LIMIT = 128;
    localparam int RECAL_LIMIT = 100;
    localparam int NORMAL_SAMPLES = 12;
    localparam int CP_DELAY = 5;
    localparam int LATE_RESOLVE = 150;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [6:0] q = '0;
    logic       recal = 1'b0;
    logic       override_en = 1'b0;
    logic [6:0] override_code = '0;
    logic       track_en = 1'b0;
    logic [1:0] track_interval = 2'd0;
    logic [2:0] droop_level = '0;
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

    int failures = 0;
    int checks = 0;

    skimrail_logic dut (.*);

    always #50 clk = ~clk;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            // a broken design fails tens of thousands of checks, so only the first are printed
            if (failures <= 50)
                $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // lane model
    // The target code is hidden from the sequencer. In calibration lane 3 reads 1 above it and the
    // other lanes read noise that must be ignored. In normal samples the lanes show a thermometer
    // pattern, or now and then a pattern with bubbles that must be passed through unchanged, or
    // the pattern that a test asks for.
    int          target = 64;
    int          mode = FOLLOW;
    int          launches = 0;
    logic        scripted = 1'b0;
    logic [6:0]  script_pattern = '0;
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
        end else if (scripted) begin
            settled = script_pattern;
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

    // lanes reading 1, counted by clearing the lowest set bit until none is left
    function automatic int ones(input logic [6:0] lanes);
        int total = 0;

        while (lanes != 7'd0) begin
            lanes = lanes & (lanes - 7'd1);
            total++;
        end
        return total;
    endfunction

    // inputs and outputs as the registers see them at each rising edge
    logic       edge_valid = 1'b0;
    logic [6:0] edge_dout = '0;
    logic [2:0] edge_level = '0;
    logic       edge_read = 1'b0;
    logic       edge_override = 1'b0;
    logic [6:0] edge_override_code = '0;
    logic       edge_request = 1'b0;
    logic       edge_tracking = 1'b0;
    logic [1:0] edge_interval = 2'd0;

    always @(posedge clk) begin
        edge_valid = valid;
        edge_dout = dout;
        edge_level = droop_level;
        edge_read = minimum_read;
        edge_override = override_en;
        edge_override_code = override_code;
        edge_request = recal && cal_done;
        edge_tracking = track_en && !override_en && cal_done;
        edge_interval = track_interval;
    end

    function automatic int interval_samples(input logic [1:0] setting);
        case (setting)
            2'd0:    return 4;
            2'd1:    return 16;
            default: return 64;
        endcase
    endfunction

    // count, droop and minimum model
    // The count is the number of lanes reading 1. Droop is registered from the count and the
    // level, and held low until the first sample. A read re-arms the minimum to 7, or to the
    // sample of that cycle.
    logic       model_sampled = 1'b0;
    logic       model_droop = 1'b0;
    logic [2:0] model_minimum = 3'd7;

    always @(negedge clk) begin : count_model
        int edge_count;

        if (rst_n !== 1'b1) begin
            model_sampled = 1'b0;
            model_droop = 1'b0;
            model_minimum = 3'd7;
        end else begin
            edge_count = ones(edge_dout);
            model_droop = (model_sampled || edge_valid) && edge_count < int'(edge_level);
            model_sampled = model_sampled || edge_valid;
            if (edge_read) begin
                model_minimum = edge_valid ? 3'(edge_count) : 3'd7;
            end else if (edge_valid && edge_count < int'(model_minimum)) begin
                model_minimum = 3'(edge_count);
            end
        end

        check(count === 3'(ones(dout)), $sformatf("count %0d for dout %b", count, dout));
        check(droop === model_droop, $sformatf("droop %b, model %b", droop, model_droop));
        check(minimum === model_minimum, $sformatf("minimum %0d, model %0d", minimum, model_minimum));
    end

    // cycle monitor
    int         since_launch = -1;
    int         valid_in_sample = 0;
    int         cal_launches = 0;
    int         normal_valids = 0;
    int         expected_search = 64;
    int         restarts = 0;
    logic       request_due = 1'b0;
    logic       restarted = 1'b0;
    logic [6:0] held_dout = '0;
    logic [6:0] last_code = '0;
    logic       last_done = 1'b0;
    logic       last_fail = 1'b0;
    logic       last_cal = 1'b1;
    logic [6:0] last_dout = '0;

    // tracking monitor
    // expected_search follows the tracking rule from the reads that the lane model gave. steady is set
    // by a reference sample and cleared by anything that pauses tracking, and while it is set the
    // reference samples must come exactly one interval apart.
    int         reference_samples = 0;
    int         since_reference = 0;
    int         steady_interval = 4;
    logic       steady = 1'b0;
    logic       test_above = 1'b0;
    logic       sample_reference = 1'b0;

    always @(negedge clk) begin : monitor
        logic restart_now;
        int   probe;

        restart_now = 1'b0;
        if (!rst_n) begin
            since_launch = -1;
            valid_in_sample = 0;
            cal_launches = 0;
            normal_valids = 0;
            request_due = 1'b0;
            restarted = 1'b0;
            steady = 1'b0;
            test_above = 1'b0;
            since_reference = 0;
            sample_reference = 1'b0;
        end else begin
            if (launch === 1'b1) begin
                if (since_launch >= 0) begin
                    check(since_launch == 9, $sformatf("launch %0d cycles after the previous one", since_launch + 1));
                end
                since_launch = 0;
                valid_in_sample = 0;
                sample_reference = (cal === 1'b1 && cal_done === 1'b1);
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

            // a request seen by an edge restarts the search on the next capture edge, or on this one
            if (since_launch == 2 && (request_due || edge_request)) begin
                restart_now = 1'b1;
                request_due = 1'b0;
                restarts++;
                check(cal === 1'b1 && cal_done === 1'b0 && valid === 1'b0,
                      $sformatf("restart: cal %b, cal_done %b, valid %b", cal, cal_done, valid));
                check(last_done === 1'b1, "restart while calibrating");
                check(cal_fail === last_fail, "cal_fail changed at the restart");
                cal_launches = 0;
                restarted = 1'b1;
                held_dout = dout;
                steady = 1'b0;
                test_above = 1'b0;
                since_reference = 0;
            end

            // the sample that ended on this capture edge
            if (since_launch == 2 && !restart_now && last_done === 1'b1) begin
                if (last_cal === 1'b1) begin
                    reference_samples++;
                    check(valid === 1'b0 && dout === last_dout,
                          $sformatf("reference sample captured: valid %b, dout %b from %b", valid, dout, last_dout));
                    if (edge_tracking) begin
                        if (test_above && presented[3] === 1'b0 && expected_search < 127) begin
                            expected_search++;
                        end else if (!test_above && presented[3] === 1'b1 && expected_search > 0) begin
                            expected_search--;
                        end
                        test_above = !test_above;
                    end
                    since_reference = 0;
                end else begin
                    since_reference++;
                end
            end

            // the sample that starts after it
            if (since_launch == 2 && !restart_now) begin
                if (!edge_tracking || interval_samples(edge_interval) != steady_interval) begin
                    steady = 1'b0;
                end
                if (cal === 1'b1 && cal_done === 1'b1) begin
                    check(last_done === 1'b1 && edge_tracking, "reference sample while not tracking");
                    if (steady) begin
                        check(since_reference == steady_interval - 1,
                              $sformatf("reference sample after %0d normal samples, interval %0d",
                                        since_reference, steady_interval));
                    end
                    steady = edge_tracking;
                    steady_interval = interval_samples(edge_interval);
                end else if (steady) begin
                    check(since_reference < steady_interval - 1,
                          $sformatf("no reference sample after %0d normal samples, interval %0d",
                                    since_reference, steady_interval));
                end
            end

            if (since_launch == 2) begin
                probe = (test_above && expected_search < 127) ? expected_search + 1 : expected_search;
                if (edge_override) begin
                    check(code === edge_override_code, $sformatf("code %0d under override %0d", code, edge_override_code));
                end else if (restart_now) begin
                    check(code === 7'd64, $sformatf("code %0d at the restart", code));
                end else if (cal === 1'b1 && cal_done === 1'b1) begin
                    check(code === 7'(probe), $sformatf("code %0d in a reference sample, %0d expected", code, probe));
                end else if (cal_done === 1'b1) begin
                    check(code === 7'(expected_search), $sformatf("code %0d, search gave %0d", code, expected_search));
                end
            end

            if (restarted && cal_done !== 1'b1) begin
                check(dout === held_dout, $sformatf("dout %b moved from %b during the search", dout, held_dout));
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
                check(valid_in_sample == (cal_done === 1'b1 && !sample_reference ? 1 : 0),
                      $sformatf("%0d valid pulses in a sample", valid_in_sample));
            end

            if (cal_done === 1'b1 && last_done === 1'b0) begin
                check(cal_launches == 8, $sformatf("%0d launches with cal before cal_done", cal_launches));
                restarted = 1'b0;
            end
            if (last_done === 1'b1 && !restart_now) begin
                check(cal_done === 1'b1, "cal_done fell");
                check(cal_fail === last_fail, "cal_fail changed after cal_done");
            end
            if (last_cal === 1'b0 && !restart_now) begin
                check(cal === 1'b0 || edge_tracking, "cal asserted again");
            end

            if (edge_request && !restart_now) begin
                request_due = 1'b1;
            end
        end
        last_code = code;
        last_done = cal_done;
        last_fail = cal_fail;
        last_cal = cal;
        last_dout = dout;
    end

    // one negative edge, with the monitors done
    task automatic tick();
        @(negedge clk);
        #1;
    endtask

    task automatic wait_cycle(input int cycle);
        do tick(); while (since_launch != cycle);
    endtask

    // the next sample shows pattern; returns in its valid cycle
    task automatic show(input logic [6:0] pattern);
        scripted = 1'b1;
        wait_cycle(5);
        script_pattern = pattern;
        do tick(); while (valid !== 1'b1);
        check(dout === pattern, $sformatf("dout %b, %b shown", dout, pattern));
    endtask

    task automatic pulse_read();
        minimum_read = 1'b1;
        tick();
        minimum_read = 1'b0;
    endtask

    function automatic int search_result(input int lane_target, input int lane_mode);
        case (lane_mode)
            NEVER:   return 127;
            ALWAYS:  return 0;
            default: return lane_target;
        endcase
    endfunction

    // one calibration and a run of normal samples
    task automatic calibrate(input int lane_target, input int lane_mode, input string name);
        int cycles;
        int expected;
        int valids_before;
        int references_before;
        int references;

        target = lane_target;
        mode = lane_mode;
        expected = search_result(lane_target, lane_mode);
        expected_search = expected;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #23;
        check(launch === 1'b0 && cal === 1'b1 && code === 7'd64 && valid === 1'b0 && cal_done === 1'b0
              && cal_fail === 1'b0 && dout === 7'd0 && count === 3'd0 && droop === 1'b0 && minimum === 3'd7,
              {name, ": reset values"});
        rst_n = 1'b1;

        cycles = 0;
        while (cal_done !== 1'b1 && cycles < 2 * CAL_LIMIT) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        check(cal_done === 1'b1 && cycles <= CAL_LIMIT, $sformatf("%s: cal_done after %0d cycles", name, cycles));

        check(code === 7'(expected), $sformatf("%s: code %0d, expected %0d", name, code, expected));
        check(cal_fail === (expected == 0 || expected == 127), $sformatf("%s: cal_fail %b", name, cal_fail));
        check(cal === 1'b0, {name, ": cal still asserted"});

        // with tracking on and the lane still, reference samples take the place of some normal ones
        valids_before = normal_valids;
        references_before = reference_samples;
        repeat (10 * NORMAL_SAMPLES) @(posedge clk);
        references = reference_samples - references_before;
        check(normal_valids - valids_before + references == NORMAL_SAMPLES,
              $sformatf("%s: %0d valid pulses and %0d reference samples in %0d samples", name,
                        normal_valids - valids_before, references, NORMAL_SAMPLES));
        check(track_en || references == 0, {name, ": reference samples with tracking off"});
        check(cal === 1'b1 || code === 7'(expected), {name, ": code moved in normal samples"});
    endtask

    // a recalibration request in one cycle of a normal sample, then a run of normal samples
    task automatic recalibrate(input int lane_target, input int lane_mode, input int cycle, input string name);
        int         cycles;
        int         expected;
        int         restarts_before;
        int         valids_before;
        logic [6:0] held;

        check(cal_done === 1'b1 && cal === 1'b0, {name, ": not calibrated before the request"});
        target = lane_target;
        mode = lane_mode;
        expected = search_result(lane_target, lane_mode);
        restarts_before = restarts;
        wait_cycle(cycle);
        held = dout;
        expected_search = expected;
        recal = 1'b1;
        tick();
        recal = 1'b0;

        // the search starts on the first capture edge after the request
        cycles = 1;
        while (cal !== 1'b1 && cycles < 20) begin
            tick();
            cycles++;
        end
        check(cal === 1'b1 && since_launch == 2 && restarts == restarts_before + 1,
              $sformatf("%s: search started in cycle %0d, %0d cycles after the request", name, since_launch, cycles));
        check(cycles <= (cycle < 2 ? 2 - cycle : 12 - cycle), $sformatf("%s: search started late", name));
        check(dout === held && cal_done === 1'b0, {name, ": dout or cal_done at the restart"});

        while (cal_done !== 1'b1 && cycles < 2 * CAL_LIMIT) begin
            tick();
            cycles++;
        end
        check(cal_done === 1'b1 && cycles <= RECAL_LIMIT, $sformatf("%s: cal_done %0d cycles after the request", name, cycles));
        check(code === 7'(expected), $sformatf("%s: code %0d, expected %0d", name, code, expected));
        check(cal_fail === (expected == 0 || expected == 127), $sformatf("%s: cal_fail %b", name, cal_fail));
        check(cal === 1'b0, {name, ": cal still asserted"});

        valids_before = normal_valids;
        repeat (10 * NORMAL_SAMPLES) tick();
        check(normal_valids - valids_before == NORMAL_SAMPLES,
              $sformatf("%s: %0d valid pulses in %0d samples", name, normal_valids - valids_before, NORMAL_SAMPLES));
    endtask

    // encoder on every code the lanes can show
    // Each code is compared with every thermometer code at its least distance, which is its
    // number of bubbles.
    task automatic encoder_sweep();
        int worst_two = 0;
        int two_bubble_codes = 0;

        for (int value = 0; value < 128; value++) begin
            logic [6:0] pattern;
            int         nearest;
            int         distance[8];

            pattern = 7'(value);
            show(pattern);
            check(count === 3'(ones(pattern)), $sformatf("code %b counted %0d", pattern, count));

            nearest = 8;
            for (int lanes = 0; lanes <= 7; lanes++) begin
                logic [6:0] thermometer;

                thermometer = 7'((1 << lanes) - 1);
                distance[lanes] = ones(pattern ^ thermometer);
                nearest = distance[lanes] < nearest ? distance[lanes] : nearest;
            end

            for (int lanes = 0; lanes <= 7; lanes++) begin
                int error;

                error = int'(count) - lanes;
                error = error < 0 ? -error : error;
                if (distance[lanes] == nearest && nearest <= 2) begin
                    check(error <= nearest, $sformatf("code %b with %0d bubbles counted %0d, thermometer %0d",
                                                      pattern, nearest, count, lanes));
                end
                if (distance[lanes] == 2 && nearest == 2 && error > worst_two) begin
                    worst_two = error;
                end
            end
            if (nearest == 2) begin
                two_bubble_codes++;
            end
        end
        check(two_bubble_codes > 0, "no code with two bubbles shown");
        $display("codes with two bubbles: %0d, read up to %0d lanes from a thermometer code", two_bubble_codes, worst_two);
    endtask

    // droop against every level at every count
    task automatic droop_sweep();
        for (int lanes = 0; lanes <= 7; lanes++) begin
            show(7'((1 << lanes) - 1));
            for (int level = 0; level <= 7; level++) begin
                droop_level = 3'(level);
                tick();
                tick();
                check(droop === (lanes < level), $sformatf("droop %b at count %0d, level %0d", droop, lanes, level));
            end
        end
        droop_level = 3'd4;
    endtask

    task automatic minimum_cases();
        // lower value second
        pulse_read();
        check(minimum === 3'd7, $sformatf("minimum %0d after a read", minimum));
        show(7'b0011111);
        tick();
        check(minimum === 3'd5, $sformatf("minimum %0d after a count of 5", minimum));
        show(7'b0000011);
        tick();
        check(minimum === 3'd2, $sformatf("minimum %0d after 5 and 2", minimum));
        show(7'b0111111);
        tick();
        check(minimum === 3'd2, $sformatf("minimum %0d after 5, 2 and 6", minimum));

        // lower value first, after a read
        pulse_read();
        check(minimum === 3'd7, $sformatf("minimum %0d not cleared by a read", minimum));
        show(7'b0000011);
        tick();
        check(minimum === 3'd2, $sformatf("minimum %0d after 2", minimum));
        show(7'b0011111);
        tick();
        check(minimum === 3'd2, $sformatf("minimum %0d after 2 and 5", minimum));

        // a read in the valid cycle keeps that sample in the new window
        show(7'b0001111);
        pulse_read();
        check(minimum === 3'd4, $sformatf("minimum %0d after a read with a count of 4", minimum));
        show(7'b0111111);
        tick();
        check(minimum === 3'd4, $sformatf("minimum %0d after 4 and 6", minimum));
        pulse_read();
        show(7'b1111111);
        tick();
        check(minimum === 3'd7, $sformatf("minimum %0d after a read and 7", minimum));
    endtask

    task automatic override_cases(input int calibrated);
        int valids_before;

        // code follows the override from the next capture edge and returns to the search's code
        wait_cycle(4);
        override_code = 7'd21;
        override_en = 1'b1;
        wait_cycle(1);
        check(code === 7'(calibrated), "override reached code before the capture edge");
        wait_cycle(2);
        check(code === 7'd21, $sformatf("code %0d under override 21", code));
        wait_cycle(6);
        override_code = 7'd117;
        wait_cycle(3);
        check(code === 7'd117, $sformatf("code %0d under override 117", code));
        valids_before = normal_valids;
        repeat (3) wait_cycle(3);
        check(cal === 1'b0 && normal_valids - valids_before == 3, "normal samples under override");
        override_en = 1'b0;
        wait_cycle(3);
        check(code === 7'(calibrated), $sformatf("code %0d after the override, %0d calibrated", code, calibrated));

        // a search under override sees the override's delay, so lane 3 always reads 1 here
        override_code = 7'd100;
        override_en = 1'b1;
        calibrate_overridden(37);
        override_en = 1'b0;
        repeat (2) wait_cycle(3);
        check(code === 7'd0, $sformatf("code %0d after an overridden search, 0 expected", code));
    endtask

    task automatic calibrate_overridden(input int lane_target);
        int cycles;

        target = lane_target;
        mode = FOLLOW;
        expected_search = 0;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #17 rst_n = 1'b1;
        cycles = 0;
        while (cal_done !== 1'b1 && cycles < 2 * CAL_LIMIT) begin
            tick();
            cycles++;
            if (cal === 1'b1 && since_launch >= 2) begin
                check(code === override_code, $sformatf("code %0d in an overridden search", code));
            end
        end
        check(cal_done === 1'b1 && cal_fail === 1'b1, "overridden search did not end at code 0 with cal_fail");
    endtask

    function automatic int clamped(input int value);
        return value < 0 ? 0 : (value > 127 ? 127 : value);
    endfunction

    function automatic int distance(input int first, input int second);
        return first > second ? first - second : second - first;
    endfunction

    // tracking against a lane whose code moves by one every two intervals, up by rise and then down by
    // fall, each move placed offset samples into its two intervals, then held for four intervals
    task automatic track_drift(input int start, input int rise, input int fall, input logic [1:0] setting,
                               input int offset, input string name);
        int interval;
        int samples;
        int references;
        int references_before;
        int valids_before;
        int worst;
        int error;

        interval = interval_samples(setting);
        track_interval = setting;
        track_en = 1'b1;
        calibrate(start, FOLLOW, {name, ", calibration"});

        wait_cycle(2);
        references_before = reference_samples;
        valids_before = normal_valids;
        samples = 0;
        worst = 0;
        for (int move = 0; move < rise + fall + 2; move++) begin
            for (int place = 0; place < 2 * interval; place++) begin
                if (place == offset && move < rise + fall) begin
                    wait_cycle(5);
                    target += (move < rise) ? 1 : -1;
                end
                wait_cycle(2);
                samples++;
                if (cal !== 1'b1) begin
                    error = distance(int'(code), clamped(target));
                    worst = error > worst ? error : worst;
                    check(error <= 1, $sformatf("%s: code %0d with the lane at %0d", name, code, target));
                end
            end
        end
        check(cal === 1'b1 || code === 7'(clamped(target)),
              $sformatf("%s: code %0d after the lane stopped at %0d", name, code, target));

        references = reference_samples - references_before;
        check(references >= samples / interval - 1 && references <= samples / interval + 1,
              $sformatf("%s: %0d reference samples in %0d samples", name, references, samples));
        check(normal_valids - valids_before + references == samples,
              $sformatf("%s: %0d valid pulses and %0d reference samples in %0d samples", name,
                        normal_valids - valids_before, references, samples));
        $display("%s: %0d reference samples in %0d, code at most %0d from the lane", name, references, samples, worst);
    endtask

    // override while tracking holds the working code and starts no reference sample, though the lane moves
    task automatic track_override(input string name);
        int working;

        check(track_en === 1'b1 && cal_done === 1'b1, {name, ": not tracking"});
        do wait_cycle(2); while (cal !== 1'b0);
        working = int'(code);
        check(working == clamped(target), $sformatf("%s: code %0d with the lane at %0d", name, working, target));

        wait_cycle(5);
        override_code = 7'd17;
        override_en = 1'b1;
        target = working + 6;
        wait_cycle(2);
        repeat (6 * interval_samples(track_interval)) begin
            wait_cycle(2);
            check(cal === 1'b0 && valid === 1'b1 && code === 7'd17,
                  $sformatf("%s: cal %b, valid %b, code %0d under override", name, cal, valid, code));
        end

        wait_cycle(5);
        override_en = 1'b0;
        wait_cycle(2);
        check(code === 7'(working) || (cal === 1'b1 && code === 7'(working + 1)),
              $sformatf("%s: code %0d after the override, %0d before it", name, code, working));

        // six codes at one a reference sample pair, and two intervals of margin
        repeat (14 * interval_samples(track_interval)) wait_cycle(2);
        do wait_cycle(2); while (cal !== 1'b0);
        check(code === 7'(target), $sformatf("%s: code %0d, lane at %0d after the override", name, code, target));
    endtask

    // a recalibration request in a reference sample of the code above restarts the search, which ends on
    // the lane's code
    task automatic track_recalibration(input int jump, input string name);
        int cycles;
        int references_before;

        check(track_en === 1'b1 && cal_done === 1'b1, {name, ": not tracking"});
        target = target + jump;
        do wait_cycle(2); while (!(cal === 1'b1 && cal_done === 1'b1 && test_above));
        wait_cycle(5);
        expected_search = target;
        recal = 1'b1;
        tick();
        recal = 1'b0;

        cycles = 1;
        while (cal_done === 1'b1 && cycles < 20) begin
            tick();
            cycles++;
        end
        check(since_launch == 2 && cal === 1'b1 && code === 7'd64,
              $sformatf("%s: restart in cycle %0d with cal %b and code %0d", name, since_launch, cal, code));
        while (cal_done !== 1'b1 && cycles < 2 * CAL_LIMIT) begin
            tick();
            cycles++;
        end
        check(cal_done === 1'b1 && cycles <= RECAL_LIMIT,
              $sformatf("%s: cal_done %0d cycles after the request", name, cycles));
        check(code === 7'(target), $sformatf("%s: code %0d, lane at %0d", name, code, target));

        references_before = reference_samples;
        repeat (3 * interval_samples(track_interval)) wait_cycle(2);
        check(reference_samples - references_before >= 2, $sformatf("%s: tracking stopped after the search", name));
    endtask

    // with tracking switched off every sample is a normal one, and the code holds while the lane moves
    task automatic track_off(input string name);
        int working;
        int valids_before;

        check(track_en === 1'b1 && cal_done === 1'b1, {name, ": not tracking"});
        do wait_cycle(2); while (cal !== 1'b0);
        working = int'(code);
        wait_cycle(5);
        track_en = 1'b0;
        target = working - 4;

        // a reference sample that has already started ends as one
        wait_cycle(2);
        valids_before = normal_valids;
        repeat (4 * interval_samples(track_interval)) begin
            wait_cycle(2);
            check(cal === 1'b0 && valid === 1'b1 && code === 7'(working),
                  $sformatf("%s: cal %b, valid %b, code %0d with tracking off", name, cal, valid, code));
        end
        check(normal_valids - valids_before == 4 * interval_samples(track_interval),
              $sformatf("%s: %0d valid pulses", name, normal_valids - valids_before));
    endtask

    initial begin : watchdog
        #40ms;
        failures++;
        $display("FAIL: bench timed out");
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        // a level of 4 from reset on, so droop must stay low until the first sample
        droop_level = 3'd4;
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

        // features on the captured code
        encoder_sweep();
        droop_sweep();
        minimum_cases();
        scripted = 1'b0;

        // recalibration without reset, to other codes, into and out of a failed search
        recalibrate(23, FOLLOW, 5, "recalibration to 23, request in cycle 5");
        recalibrate(104, FOLLOW, 1, "recalibration to 104, request in the capture cycle");
        recalibrate(0, NEVER, 2, "recalibration with lane 3 never flipping");
        recalibrate(61, FOLLOW, 9, "recalibration out of a failed search");

        // a request during a search is dropped
        calibrate(45, FOLLOW, "before a request during a search");
        rst_n = 1'b0;
        tick();
        rst_n = 1'b1;
        wait_cycle(5);
        recal = 1'b1;
        tick();
        recal = 1'b0;
        while (cal_done !== 1'b1) tick();
        repeat (10 * NORMAL_SAMPLES) tick();
        check(cal === 1'b0 && cal_done === 1'b1 && code === 7'd45 && restarts == 4, "request during a search was not dropped");

        override_cases(45);
        recalibrate(88, FOLLOW, 7, "recalibration after an overridden search");

        // tracking at each interval setting, at both ends of the code range, and its interruptions
        track_drift(40, 6, 6, 2'd0, 1, "tracking every 4th sample");
        track_override("override while tracking");
        track_recalibration(30, "recalibration while tracking");
        track_off("tracking switched off");
        track_drift(70, 4, 4, 2'd1, 9, "tracking every 16th sample");
        track_drift(100, 3, 3, 2'd2, 40, "tracking every 64th sample");
        track_drift(60, 1, 1, 2'd3, 17, "tracking with the fourth interval setting");
        track_drift(125, 4, 6, 2'd0, 2, "tracking into code 127");
        track_drift(2, 1, 5, 2'd0, 3, "tracking into code 0");
        track_en = 1'b0;

        if (checks < 180000) begin
            failures++;
            $display("FAIL: only %0d checks ran", checks);
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
