module skimrail_droop (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       valid,
    input  logic [2:0] count,
    input  logic [2:0] level,
    output logic       droop
);

    logic sampled;

    // Droop follows a new count on the clock after valid, and a new level on the next clock. It is
    // held low until the first sample, because dout reads 0 before it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sampled <= 1'b0;
            droop   <= 1'b0;
        end else begin
            sampled <= sampled || valid;
            droop   <= (sampled || valid) && (count < level);
        end
    end

endmodule
