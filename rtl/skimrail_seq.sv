module skimrail_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] q,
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

    // calibration search and capture
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step     <= 4'd0;
            cal      <= 1'b1;
            code     <= 7'd64;
            dout     <= 7'd0;
            valid    <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (capture) begin
                if (step < NORMAL) begin
                    step <= step + 4'd1;
                end

                if (step >= 4'd1 && step <= SEARCH_END) begin
                    code <= (q[3] ? (code & ~trial_bit) : code) | (trial_bit >> 1);
                end

                if (step == SEARCH_END) begin
                    cal <= 1'b0;
                end

                if (step == NORMAL) begin
                    dout  <= q;
                    valid <= 1'b1;
                    if (!cal_done) begin
                        cal_done <= 1'b1;
                        cal_fail <= (code == 7'd0) || (code == 7'd127);
                    end
                end
            end
        end
    end

endmodule
