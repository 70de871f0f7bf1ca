module skimrail_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] q,
    input  logic       recal,
    input  logic       override_en,
    input  logic [6:0] override_code,
    input  logic       track_en,
    input  logic [1:0] track_interval,
    input  logic [2:0] droop_level,
    input  logic       minimum_read,
    output logic       launch,
    output logic       cal,
    output logic [6:0] code,
    output logic [6:0] dout,
    output logic       valid,
    output logic       cal_done,
    output logic       cal_fail,
    output logic [2:0] count,
    output logic       droop,
    output logic [2:0] minimum
);

    skimrail_seq sequencer (
        .clk            (clk),
        .rst_n          (rst_n),
        .q              (q),
        .recal          (recal),
        .override_en    (override_en),
        .override_code  (override_code),
        .track_en       (track_en),
        .track_interval (track_interval),
        .launch         (launch),
        .cal            (cal),
        .code           (code),
        .dout           (dout),
        .valid          (valid),
        .cal_done       (cal_done),
        .cal_fail       (cal_fail)
    );

    skimrail_count encoder (
        .lanes (dout),
        .count (count)
    );

    skimrail_droop droop_flag (
        .clk   (clk),
        .rst_n (rst_n),
        .valid (valid),
        .count (count),
        .level (droop_level),
        .droop (droop)
    );

    skimrail_minimum minimum_hold (
        .clk     (clk),
        .rst_n   (rst_n),
        .valid   (valid),
        .count   (count),
        .read    (minimum_read),
        .minimum (minimum)
    );

endmodule
