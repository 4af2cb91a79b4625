// ------------------------------------------------------------------------
// sibpipe_model.sv   analog model around the calibration logic
// ------------------------------------------------------------------------

module sibpipe_model (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               swap_en,
    input  logic               cal_en,
    input  real                vin,
    input  real                vdda,
    input  real                dc1_run,
    input  real                dc2_run,
    input  real                noise_rms,
    input  logic [63:0]        seed,
    output logic signed [11:0] dout,
    output logic signed [15:0] dc1,
    output logic signed [15:0] dc2,
    output logic               valid,
    output logic               n1,
    output logic               n2,
    output logic               params_ok,
    output real                vdd_file,
    output real                noise_file,
    input  int                 probe_stage,
    input  real                probe_x,
    input  int                 probe_d,
    input  int                 probe_n,
    output real                probe_r,
    output real                span_excess,
    output int                 span_stage,
    output real                span_u
);

    logic [1:0] d1, d2, d3, d4, d5, d6, d7, d8;
    logic [2:0] t;

    sibpipe_analog analog (.*);

    sibpipe_cal cal (.*);

endmodule
