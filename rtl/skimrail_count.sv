module skimrail_count (
    input  logic [6:0] lanes,
    output logic [2:0] count
);

    // ones count, so a code one flipped lane from a thermometer code reads within one lane of it
    always_comb begin
        count = 3'd0;
        for (int lane = 0; lane < 7; lane++) begin
            count = count + 3'(lanes[lane]);
        end
    end

endmodule
