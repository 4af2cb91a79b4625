// ------------------------------------------------------------------------
// sibpipe_cal.sv   calibration logic of the sibpipe converter
// ------------------------------------------------------------------------
// This version forms the plain redundancy sum with both mismatch
// coefficients at zero. dc1 and dc2 read zero and cal_en has no effect yet.
//
// The correction of the back-end code (Rc = R - N dC (R - D)/2) and the LMS
// update (dC <- dC - eps Rc N D) of stages 2 and 1 are not built yet. When
// they are added, a stage's update must freeze while |Rc| exceeds 3/4 of full
// scale, and its 32-bit accumulator must saturate, so that a long full-scale
// DC input cannot let the estimate drift. The aligned N1 and N2 below are
// kept for that update.

module sibpipe_cal (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [1:0]         d1,
    input  logic [1:0]         d2,
    input  logic [1:0]         d3,
    input  logic [1:0]         d4,
    input  logic [1:0]         d5,
    input  logic [1:0]         d6,
    input  logic [1:0]         d7,
    input  logic [1:0]         d8,
    input  logic [2:0]         t,
    input  logic               swap_en,
    input  logic               cal_en,
    output logic               n1,
    output logic               n2,
    output logic signed [11:0] dout,
    output logic signed [15:0] dc1,
    output logic signed [15:0] dc2,
    output logic               valid
);

    // Rising edges from the start of a sample's p1 to its dout
    localparam int LATENCY = 6;

    localparam logic [30:0] SEED1 = 31'h5A3C_96E1;
    localparam logic [28:0] SEED2 = 29'h0E59_B3A4;

    // Decision of one stage as a signed 2-bit value. The pair {H, L} = 10
    // cannot occur in a working part and reads as zero.
    function automatic logic [1:0] decode(input logic [1:0] pair);
        case (pair)
            2'b00:   decode = 2'b11;
            2'b11:   decode = 2'b01;
            default: decode = 2'b00;
        endcase
    endfunction

    // Stage i occupies bits 2i-1 and 2i-2
    logic [15:0] pairs;
    logic [15:0] aligned;

    assign pairs = {d8, d7, d6, d5, d4, d3, d2, d1};

    // --------------------------------------------------------------------
    // Swap sequences
    // --------------------------------------------------------------------
    // Stage 1: x^31 + x^28 + 1, updated while stage 1 samples (clk high)
    logic [30:0] lfsr1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            lfsr1 <= SEED1;
            n1    <= 1'b1;
        end else begin
            lfsr1 <= {lfsr1[29:0], lfsr1[30] ^ lfsr1[27]};
            n1    <= swap_en ? lfsr1[30] : 1'b1;
        end

    // Stage 2: x^29 + x^27 + 1, updated while stage 2 samples (clk low)
    logic [28:0] lfsr2;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            lfsr2 <= SEED2;
            n2    <= 1'b1;
        end else begin
            lfsr2 <= {lfsr2[27:0], lfsr2[28] ^ lfsr2[26]};
            n2    <= swap_en ? lfsr2[28] : 1'b1;
        end

    // --------------------------------------------------------------------
    // Capture and alignment
    // --------------------------------------------------------------------
    // Odd stages decide as clk falls and are captured on the next rising
    // edge. Even stages decide as clk rises and are captured on the falling
    // edge, then retimed. Stage i then waits 5 - i/2 rising edges, so every
    // stage of a sample and its flash code line up on the same edge.
    for (genvar i = 1; i <= 8; i++) begin : stage
        localparam int DEPTH = 5 - i / 2;

        logic [1:0]         captured;
        logic [2*DEPTH-1:0] line;

        if (i % 2 == 1) begin : odd
            assign captured = decode(pairs[2*i-1:2*i-2]);
        end else begin : even
            always_ff @(negedge clk or negedge rst_n)
                if (!rst_n) captured <= 2'b00;
                else        captured <= decode(pairs[2*i-1:2*i-2]);
        end

        if (DEPTH == 1) begin : single
            always_ff @(posedge clk or negedge rst_n)
                if (!rst_n) line <= '0;
                else        line <= captured;
        end else begin : chain
            always_ff @(posedge clk or negedge rst_n)
                if (!rst_n) line <= '0;
                else        line <= {line[2*DEPTH-3:0], captured};
        end

        assign aligned[2*i-1:2*i-2] = line[2*DEPTH-1:2*DEPTH-2];
    end

    // Flash, decided like a ninth stage
    logic [1:0] flash_count;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) flash_count <= 2'd0;
        else        flash_count <= {1'b0, t[0]} + {1'b0, t[1]} + {1'b0, t[2]};

    // Swap bits beside their samples
    /* verilator lint_off UNUSEDSIGNAL */
    logic [4:0] n1_line;
    logic       n2_captured;
    logic [3:0] n2_line;
    /* verilator lint_on UNUSEDSIGNAL */

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) n1_line <= '0;
        else        n1_line <= {n1_line[3:0], n1};

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) n2_captured <= 1'b0;
        else        n2_captured <= n2;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) n2_line <= '0;
        else        n2_line <= {n2_line[2:0], n2_captured};

    // --------------------------------------------------------------------
    // Redundancy sum
    // --------------------------------------------------------------------
    logic signed [11:0] sum;

    always_comb begin
        sum = 12'sd4 * $signed({2'b00, flash_count}) - 12'sd6;
        for (int i = 1; i <= 8; i++)
            case (aligned[2*i-1 -: 2])
                2'b01:   sum = sum + (12'sd1 <<< (11 - i));
                2'b11:   sum = sum - (12'sd1 <<< (11 - i));
                default: ;
            endcase
    end

    logic [LATENCY-1:0] fill;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            dout <= '0;
            fill <= '0;
        end else begin
            dout <= sum;
            fill <= {fill[LATENCY-2:0], 1'b1};
        end

    assign valid = fill[LATENCY-1];

    // --------------------------------------------------------------------
    // Mismatch estimates
    // --------------------------------------------------------------------
    assign dc1 = '0;
    assign dc2 = '0;

    /* verilator lint_off UNUSEDSIGNAL */
    logic unused_mode;
    assign unused_mode = cal_en;
    /* verilator lint_on UNUSEDSIGNAL */

endmodule
