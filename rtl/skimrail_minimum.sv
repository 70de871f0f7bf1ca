module skimrail_minimum (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       valid,
    input  logic [2:0] count,
    input  logic       read,
    output logic [2:0] minimum
);

    // A read re-arms the register to the top count (7), so 7 means no sample since the read. A
    // sample whose valid cycle carries the read was not yet in the value read, so it opens the
    // new window.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            minimum <= 3'd7;
        end else if (read) begin
            minimum <= valid ? count : 3'd7;
        end else if (valid && count < minimum) begin
            minimum <= count;
        end
    end

endmodule
