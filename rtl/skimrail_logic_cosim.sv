// d_cosim takes the first node of a bracketed list as the top bit of the vector, so an instance
// lists the nodes in the order of this table, from the top row down.
//
// | bit of din | signal              | bit of dout | signal        |
// |------------|---------------------|-------------|---------------|
// | 21         | minimum_read        | 25 to 23    | minimum2 to 0 |
// | 20 to 18   | droop_level2 to 0   | 22          | droop         |
// | 17 to 11   | override_code6 to 0 | 21 to 19    | count2 to 0   |
// | 10         | override_en         | 18          | cal_fail      |
// | 9          | recal               | 17          | cal_done      |
// | 8 to 2     | q6 to q0            | 16          | valid         |
// | 1          | rst_n               | 15 to 9     | dout6 to 0    |
// | 0          | clk                 | 8 to 2      | code6 to 0    |
// |            |                     | 1           | cal           |
// |            |                     | 0           | launch        |
//
// Tracking is tied off, because the system deck has no pins for it.
module skimrail_logic_cosim (
    input  logic [21:0] din,
    output logic [25:0] dout
);

    logic [6:0] code;
    logic [6:0] data;
    logic       launch;
    logic       cal;
    logic       valid;
    logic       cal_done;
    logic       cal_fail;
    logic [2:0] count;
    logic       droop;
    logic [2:0] minimum;

    skimrail_logic logic_top (
        .clk            (din[0]),
        .rst_n          (din[1]),
        .q              (din[8:2]),
        .recal          (din[9]),
        .override_en    (din[10]),
        .override_code  (din[17:11]),
        .track_en       (1'b0),
        .track_interval (2'd0),
        .droop_level    (din[20:18]),
        .minimum_read   (din[21]),
        .launch         (launch),
        .cal            (cal),
        .code           (code),
        .dout           (data),
        .valid          (valid),
        .cal_done       (cal_done),
        .cal_fail       (cal_fail),
        .count          (count),
        .droop          (droop),
        .minimum        (minimum)
    );

    assign dout = {minimum, droop, count, cal_fail, cal_done, valid, data, code, cal, launch};

endmodule
