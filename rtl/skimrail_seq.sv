module skimrail_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] q,
    input  logic       recal,
    input  logic       override_en,
    input  logic [6:0] override_code,
    input  logic       track_en,
    input  logic [1:0] track_interval,
    output logic       launch,
    output logic       cal,
    output logic [6:0] code,
    output logic [6:0] dout,
    output logic       valid,
    output logic       cal_done,
    output logic       cal_fail
);

    localparam logic [3:0] LAST_PHASE   = 4'd9;
    localparam logic [3:0] CAPTURE_FROM = 4'd1;
    localparam logic [3:0] SEARCH_END   = 4'd7;
    localparam logic [3:0] NORMAL       = 4'd8;

    logic       reset_meta;
    logic       reset_sync_n;
    logic [3:0] phase;
    logic [3:0] step;
    logic [6:0] trial_bit;
    logic       capture;
    logic [6:0] search_code;
    logic [6:0] search_next;
    logic       recal_pending;
    logic       restart;
    logic       tracking;
    logic       reference;
    logic       reference_due;
    logic       test_above;
    logic [5:0] interval_count;
    logic [5:0] interval_last;
    logic [6:0] reference_code;

    // reset release
    // rst_n clears every register at once, but the phase counter waits for the synchronised
    // release, so the first sample starts on a known edge. The other registers hold their reset
    // values until the counter moves, so a late release cannot upset them.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // sample phase and launch
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase  <= LAST_PHASE;
            launch <= 1'b0;
        end else if (!reset_sync_n) begin
            phase  <= LAST_PHASE;
            launch <= 1'b0;
        end else begin
            phase  <= (phase == LAST_PHASE) ? 4'd0 : phase + 4'd1;
            launch <= (phase == LAST_PHASE);
        end
    end

    // q is taken on the edge that opens cycle 2, about 195 ns after cp
    assign capture   = (phase == CAPTURE_FROM);
    assign trial_bit = 7'(7'd64 >> (step - 4'd1));

    // recalibration request
    // A request is taken only while cal_done is high and waits for the next capture edge, so cal
    // and code never move between a launch and its capture. A request during a search is dropped.
    assign restart = capture && cal_done && (recal || recal_pending);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            recal_pending <= 1'b0;
        end else begin
            recal_pending <= !restart && (recal_pending || (recal && cal_done));
        end
    end

    // tracking
    // A reference sample is a sample with cal high after cal_done. It tests the working code and the
    // code above it in turn, and the working code moves by one only when the read shows it wrong.
    // Override holds the working code, the alternation and the interval count.
    assign tracking  = cal_done && track_en && !override_en;
    assign reference = cal && cal_done;

    always_comb begin
        case (track_interval)
            2'd0:    interval_last = 6'd3;
            2'd1:    interval_last = 6'd15;
            default: interval_last = 6'd63;
        endcase
    end

    // interval_count is the place of the running sample in its interval, and the last place is the
    // reference sample
    assign reference_due = tracking && (interval_count + 6'd1 == interval_last);

    // next search code
    always_comb begin
        search_next = search_code;
        if (restart) begin
            search_next = 7'd64;
        end else if (capture && step >= 4'd1 && step <= SEARCH_END) begin
            search_next = (q[3] ? (search_code & ~trial_bit) : search_code) | (trial_bit >> 1);
        end else if (capture && reference && tracking) begin
            if (test_above && !q[3] && search_code != 7'd127) begin
                search_next = search_code + 7'd1;
            end else if (!test_above && q[3] && search_code != 7'd0) begin
                search_next = search_code - 7'd1;
            end
        end
    end

    // at code 127 the code above does not exist, so that test reads the working code again
    assign reference_code = (test_above && search_next != 7'd127) ? search_next + 7'd1 : search_next;

    // calibration search and capture
    // The override replaces the search's code at the delay line from the next capture edge on,
    // while the search keeps its own code and picks it up again when the override is released.
    // A restart captures nothing, so dout keeps the last sample and valid stays low until
    // cal_done rises again. A reference sample captures nothing either.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step           <= 4'd0;
            cal            <= 1'b1;
            search_code    <= 7'd64;
            code           <= 7'd64;
            dout           <= 7'd0;
            valid          <= 1'b0;
            cal_done       <= 1'b0;
            cal_fail       <= 1'b0;
            test_above     <= 1'b0;
            interval_count <= 6'd0;
        end else begin
            valid <= 1'b0;
            if (capture) begin
                search_code <= search_next;
                code        <= override_en ? override_code : search_next;

                if (restart) begin
                    step           <= 4'd0;
                    cal            <= 1'b1;
                    cal_done       <= 1'b0;
                    test_above     <= 1'b0;
                    interval_count <= 6'd0;
                end else begin
                    if (step < NORMAL) begin
                        step <= step + 4'd1;
                    end

                    if (step == SEARCH_END) begin
                        cal <= 1'b0;
                    end

                    if (reference) begin
                        cal <= 1'b0;
                        if (tracking) begin
                            test_above <= !test_above;
                        end
                    end else if (step == NORMAL) begin
                        dout  <= q;
                        valid <= 1'b1;
                        if (!cal_done) begin
                            cal_done <= 1'b1;
                            cal_fail <= (search_code == 7'd0) || (search_code == 7'd127);
                        end
                    end

                    if (!track_en || !cal_done) begin
                        interval_count <= 6'd0;
                    end else if (tracking) begin
                        interval_count <= (interval_count >= interval_last) ? 6'd0 : interval_count + 6'd1;
                    end

                    if (reference_due) begin
                        cal  <= 1'b1;
                        code <= reference_code;
                    end
                end
            end
        end
    end

endmodule
