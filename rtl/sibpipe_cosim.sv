// ------------------------------------------------------------------------
// sibpipe_cosim.sv   calibration logic packed for ngspice d_cosim
// ------------------------------------------------------------------------
// vlnggen sorts ports by name, so the logic is given one input vector and
// one output vector. d_cosim lists a vector's pins from its MSB down,
// din[22] first and dout_v[14] first.

module sibpipe_cosim (
    input  logic [22:0] din,
    output logic [14:0] dout_v
);

    logic               n1;
    logic               n2;
    logic               valid;
    logic signed [11:0] dout;

    // The estimates are not carried to ngspice
    /* verilator lint_off PINCONNECTEMPTY */
    sibpipe_cal cal (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .swap_en (din[2]),
        .cal_en  (din[3]),
        .d1      (din[5:4]),
        .d2      (din[7:6]),
        .d3      (din[9:8]),
        .d4      (din[11:10]),
        .d5      (din[13:12]),
        .d6      (din[15:14]),
        .d7      (din[17:16]),
        .d8      (din[19:18]),
        .t       (din[22:20]),
        .n1      (n1),
        .n2      (n2),
        .dout    (dout),
        .dc1     (),
        .dc2     (),
        .valid   (valid)
    );
    /* verilator lint_on PINCONNECTEMPTY */

    assign dout_v = {dout, valid, n2, n1};

endmodule
