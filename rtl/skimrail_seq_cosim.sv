// d_cosim takes the first node of a bracketed list as the top bit of the vector, so an instance
// lists the nodes in the order of this table, from the top row down.
//
// | bit of din | signal      | bit of dout | signal      |
// |------------|-------------|-------------|-------------|
// | 8 to 2     | q6 to q0    | 18          | cal_fail    |
// | 1          | rst_n       | 17          | cal_done    |
// | 0          | clk         | 16          | valid       |
// |            |             | 15 to 9     | dout6 to 0  |
// |            |             | 8 to 2      | code6 to 0  |
// |            |             | 1           | cal         |
// |            |             | 0           | launch      |
module skimrail_seq_cosim (
    input  logic [8:0]  din,
    output logic [18:0] dout
);

    logic [6:0] code;
    logic [6:0] data;
    logic       launch;
    logic       cal;
    logic       valid;
    logic       cal_done;
    logic       cal_fail;

    skimrail_seq sequencer (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .q        (din[8:2]),
        .launch   (launch),
        .cal      (cal),
        .code     (code),
        .dout     (data),
        .valid    (valid),
        .cal_done (cal_done),
        .cal_fail (cal_fail)
    );

    assign dout = {cal_fail, cal_done, valid, data, code, cal, launch};

endmodule
