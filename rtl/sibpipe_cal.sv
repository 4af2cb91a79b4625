// ------------------------------------------------------------------------
// sibpipe_cal.sv   calibration logic of the sibpipe converter
// ------------------------------------------------------------------------
// Codes are carried in quarter LSB of the output word, with FRAC more
// bits below, so that the correction of stages 2 and 1 is rounded only
// once, into dout's two fractional bits.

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
    output logic [11:0]        dout,
    output logic [15:0]        dc1,
    output logic [15:0]        dc2,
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
    logic [4:0] n1_line;
    logic       n2_captured;
    logic [3:0] n2_line;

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
    // Aligned sample
    // --------------------------------------------------------------------
    logic signed [1:0] decision1;
    logic signed [1:0] decision2;
    logic              swap1;
    logic              swap2;

    assign decision1 = aligned[1:0];
    assign decision2 = aligned[3:2];
    assign swap1     = n1_line[4];
    assign swap2     = n2_line[3];

    // Back end of stage 2
    logic signed [10:0] back2;

    always_comb begin
        back2 = 11'sd4 * $signed({2'b00, flash_count}) - 11'sd6;
        for (int i = 3; i <= 8; i++)
            case (aligned[2*i-1 -: 2])
                2'b01:   back2 = back2 + (11'sd1 <<< (11 - i));
                2'b11:   back2 = back2 - (11'sd1 <<< (11 - i));
                default: ;
            endcase
    end

    // --------------------------------------------------------------------
    // Correction
    // --------------------------------------------------------------------
    // With a code of weight W in quarter LSB (W = 512 at stage 2, 1024 at
    // stage 1), Rc = R - N dC (R - D)/2 reads code - N dc (code - D W) 2^-21.
    // Each product is rounded once to FRAC bits, so the word is within
    // 2^-6 quarter LSB of the exact correction before dout is rounded.
    localparam int FRAC = 6;

    logic signed [15:0] estimate1;
    logic signed [15:0] estimate2;

    // Stage 2
    logic signed [11:0] distance2;
    logic signed [27:0] product2;
    logic signed [12:0] correction2;
    logic signed [17:0] code2;
    logic signed [17:0] value2;

    assign distance2   = 12'(back2) - (12'(decision2) <<< 9);
    assign product2    = 28'(estimate2) * 28'(distance2);
    assign correction2 = 13'((product2 + (28'sd1 <<< (20 - FRAC))) >>> (21 - FRAC));
    assign code2       = (18'(back2) <<< FRAC) - (swap2 ? 18'(correction2) : -(18'(correction2)));
    assign value2      = (18'(decision2) <<< (9 + FRAC)) + code2;

    // Stage 1, whose back-end code is the value of stage 2
    logic signed [18:0] distance1;
    logic signed [34:0] product1;
    logic signed [12:0] correction1;
    logic signed [18:0] code1;
    logic signed [19:0] word;
    logic signed [13:0] rounded;
    logic signed [11:0] limited;

    assign distance1   = 19'(value2) - (19'(decision1) <<< (10 + FRAC));
    assign product1    = 35'(estimate1) * 35'(distance1);
    assign correction1 = 13'((product1 + (35'sd1 <<< 20)) >>> 21);
    assign code1       = 19'(value2) - (swap1 ? 19'(correction1) : -(19'(correction1)));
    assign word        = (20'(decision1) <<< (10 + FRAC)) + 20'(code1);

    // Output word, rounded and limited
    assign rounded = 14'((word + (20'sd1 <<< (FRAC - 1))) >>> FRAC);
    assign limited = rounded > 14'sd2047  ? 12'sd2047  :
                     rounded < -14'sd2048 ? -12'sd2048 : 12'(rounded);

    logic [LATENCY-1:0] fill;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            dout <= '0;
            fill <= '0;
        end else begin
            dout <= limited;
            fill <= {fill[LATENCY-2:0], 1'b1};
        end

    assign valid = fill[LATENCY-1];

    // --------------------------------------------------------------------
    // Mismatch estimates
    // --------------------------------------------------------------------
    // eps Rc in accumulator LSBs (2^-36) is code1 for stage 1 and twice
    // code2 for stage 2, since FRAC = 6 and eps = 2^-20.
    logic signed [31:0] accumulator1;
    logic signed [31:0] accumulator2;
    logic signed [19:0] step1;
    logic signed [19:0] step2;
    logic               frozen1;
    logic               frozen2;
    logic               whole;

    assign step1 = 20'(code1) <<< (6 - FRAC);
    assign step2 = 20'(code2) <<< (7 - FRAC);

    // A stage is not updated in the conversion after one whose corrected
    // code lay beyond 3/4 of full scale, since at a full-scale input the
    // restoring term of the update vanishes. The test uses the previous
    // code because the present one depends on the present N, and a sample
    // of a coherent sine that sits on the limit then updates on one N only.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            frozen1 <= 1'b0;
            frozen2 <= 1'b0;
        end else begin
            frozen1 <= code1 > (19'sd768 <<< FRAC) || code1 < -(19'sd768 <<< FRAC);
            frozen2 <= code2 > (18'sd384 <<< FRAC) || code2 < -(18'sd384 <<< FRAC);
        end

    // Aligned lines hold a sample taken after reset
    assign whole = fill[LATENCY-2];

    // dC <- dC - eps Rc N D, saturating
    function automatic logic signed [31:0] updated(
        input logic signed [31:0] accumulator,
        input logic signed [19:0] step,
        input logic               swap,
        input logic signed [1:0]  decision
    );
        logic signed [32:0] next;

        if (decision == 2'sd0)
            next = 33'(accumulator);
        else if ((decision == 2'sd1) == swap)
            next = 33'(accumulator) - 33'(step);
        else
            next = 33'(accumulator) + 33'(step);

        if (next[32] != next[31])
            updated = next[32] ? 32'sh8000_0000 : 32'sh7FFF_FFFF;
        else
            updated = next[31:0];
    endfunction

    // Held at zero while cal_en is low, frozen while swap_en is low
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            accumulator1 <= '0;
            accumulator2 <= '0;
        end else if (!cal_en) begin
            accumulator1 <= '0;
            accumulator2 <= '0;
        end else if (swap_en && whole) begin
            if (!frozen1) accumulator1 <= updated(accumulator1, step1, swap1, decision1);
            if (!frozen2) accumulator2 <= updated(accumulator2, step2, swap2, decision2);
        end

    assign estimate1 = accumulator1[31:16];
    assign estimate2 = accumulator2[31:16];
    assign dc1       = estimate1;
    assign dc2       = estimate2;

endmodule
