// Background PN gain calibration of the shifted first stage and its output adder.
module calibration #(
    parameter int LATENCY = 3,                 // backend registers between the residue and r
    parameter logic [30:0] LFSR_SEED = 31'h2AC3_5F19,
    parameter int MEAN_SHIFT = 8,              // region mean time constant, 2^8 conversions
    parameter int SPREAD_SHIFT = 8,            // region spread time constant
    parameter int STEP_START = 11,             // weight of the reset gain, 2^11
    parameter int STEP_RESTART = 20,           // weight of the held gain at a change of PN width
    parameter int STEP_BITS = 27,              // the step stops falling at 2^-26
    parameter int WEIGHT_REFERENCE = 18,       // a spread of 512 LSB gets weight 1
    parameter int WEIGHT_SHIFT_MAX = 4,        // weights up to 16
    parameter logic [23:0] GAIN_MIN = 24'h60_0000,   // 0.75
    parameter logic [23:0] GAIN_MAX = 24'hA0_0000,   // 1.25
    parameter int CLIP_MARGIN = 16             // LSB kept below the backend rail
) (
    input  logic               clk,
    input  logic               reset_n,
    input  logic        [3:0]  t,              // comparator thermometer, sampled on the rising edge
    input  logic signed [11:0] r,              // backend word of the conversion LATENCY cycles back
    input  logic               pn_enable,
    input  logic               pn_wide_mode,
    output logic               pn,
    output logic               pn_en,
    output logic               pn_wide,
    output logic signed [11:0] dout,
    output logic               overrange,
    output logic        [23:0] g_cal           // unsigned, 1 integer and 23 fractional bits
);

    localparam int FRACTION = 4;               // fractional bits of the corrected word
    localparam int WORD = 13 + FRACTION;       // corrected word, |x| < 4096
    localparam int GAIN_FRACTION = 40;
    localparam int GAIN_WIDTH = 1 + GAIN_FRACTION;
    localparam int SPREAD_WIDTH = 14 + SPREAD_SHIFT;
    localparam int MEAN_WIDTH = WORD + MEAN_SHIFT;

    // MODE SYNCHRONISERS
    logic [1:0] enable_sync, wide_sync;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            enable_sync <= '0;
            wide_sync <= '0;
        end else begin
            enable_sync <= {enable_sync[0], pn_enable};
            wide_sync <= {wide_sync[0], pn_wide_mode};
        end

    // PN SEQUENCE
    // The stage latches pn, pn_en and pn_wide at the next falling edge, 50 ns after this launch.
    logic [30:0] lfsr;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            lfsr <= LFSR_SEED;
            pn_en <= 1'b0;
            pn_wide <= 1'b0;
        end else begin
            lfsr <= {lfsr[29:0], lfsr[30] ^ lfsr[27]};
            pn_en <= enable_sync[1];
            pn_wide <= wide_sync[1];
        end

    assign pn = lfsr[0];

    // DELAY LINE
    // Stage 0 takes the bits of the conversion sampled at the falling edge before this rising
    // edge, the same edge on which its thermometer is read, so each r meets its own P and code.
    typedef struct packed {
        logic       pn;
        logic       enable;
        logic       wide;
        logic [3:0] code;
    } conversion_t;

    conversion_t delay [LATENCY];

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            for (int i = 0; i < LATENCY; i++) delay[i] <= '0;
        end else begin
            delay[0] <= {pn, pn_en, pn_wide, t};
            for (int i = 1; i < LATENCY; i++) delay[i] <= delay[i - 1];
        end

    conversion_t current;
    assign current = delay[LATENCY - 1];

    // CODES OF THE CONVERSION
    logic signed [1:0] dac_code, shift_code;
    logic signed [2:0] code_sum;
    logic [2:0] region;

    assign dac_code = current.code[2] ? 2'sd1 : (current.code[1] ? 2'sd0 : -2'sd1);
    assign shift_code = current.code[3] ? 2'sd1 : (current.code[0] ? 2'sd0 : -2'sd1);
    assign code_sum = 3'(dac_code) + 3'(shift_code);
    assign region = 3'(code_sum + 3'sd2);

    // PN WEIGHT
    logic signed [WORD-1:0] pn_weight;

    always_comb begin
        if (!current.enable) pn_weight = '0;
        else if (current.wide) pn_weight = WORD'(384 << FRACTION);
        else pn_weight = WORD'(256 << FRACTION);
        if (current.enable && !current.pn) pn_weight = -pn_weight;
    end

    // GAIN CORRECTION
    logic [GAIN_WIDTH-1:0] gain;
    logic signed [36:0] product;
    logic signed [WORD-1:0] scaled, residue;

    assign g_cal = gain[GAIN_WIDTH-1 -: 24];
    assign product = $signed({1'b0, g_cal}) * r;
    assign scaled = WORD'((product + (37'sd1 <<< (22 - FRACTION))) >>> (23 - FRACTION));
    assign residue = scaled - pn_weight;

    // OUTPUT WORD
    logic signed [WORD:0] sum;
    logic signed [WORD-FRACTION:0] rounded;

    assign sum = (WORD+1)'(residue) + ((WORD+1)'(code_sum) <<< (11 + FRACTION));
    assign rounded = (WORD-FRACTION+1)'((sum + (WORD+1)'(1 <<< FRACTION)) >>> (FRACTION + 1));

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            dout <= '0;
            overrange <= 1'b0;
        end else if (rounded > 2047) begin
            dout <= 12'sd2047;
            overrange <= 1'b1;
        end else if (rounded < -2048) begin
            dout <= -12'sd2048;
            overrange <= 1'b1;
        end else begin
            dout <= rounded[11:0];
            overrange <= 1'b0;
        end

    // CLIP GUARD
    // Skip both PN signs whenever the other sign could reach the backend rail, because
    // skipping only the clipped sign biases the correlation.
    localparam int LIMIT_WIDTH = WORD + 23 - FRACTION + 1;
    logic [WORD-1:0] magnitude, headroom_need;
    logic [LIMIT_WIDTH-1:0] clip_limit;
    logic clip_risk;

    assign magnitude = residue[WORD-1] ? WORD'(-residue) : WORD'(residue);
    assign headroom_need = magnitude + (current.wide ? WORD'(384 << FRACTION) : WORD'(256 << FRACTION));
    assign clip_limit = (LIMIT_WIDTH'(g_cal) << 11) - LIMIT_WIDTH'(g_cal) * LIMIT_WIDTH'(CLIP_MARGIN);
    assign clip_risk = (LIMIT_WIDTH'(headroom_need) << (23 - FRACTION)) >= clip_limit
                     || r == 12'sh7FF || r == 12'sh800;

    // REGION STATISTICS
    logic signed [MEAN_WIDTH-1:0] mean_sum [5];
    logic [SPREAD_WIDTH-1:0] spread_sum [5];
    logic signed [WORD-1:0] mean;
    logic signed [WORD:0] error;
    logic [13:0] error_magnitude, spread;

    assign mean = WORD'(mean_sum[region] >>> MEAN_SHIFT);
    assign error = (WORD+1)'(residue) - (WORD+1)'(mean);
    assign error_magnitude = error[WORD] ? 14'((-error) >>> FRACTION) : 14'(error >>> FRACTION);
    assign spread = 14'(spread_sum[region] >> SPREAD_SHIFT);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            for (int i = 0; i < 5; i++) begin
                mean_sum[i] <= '0;
                spread_sum[i] <= SPREAD_WIDTH'(512) << SPREAD_SHIFT;
            end
        end else if (!clip_risk) begin
            mean_sum[region] <= mean_sum[region] + MEAN_WIDTH'(residue) - (mean_sum[region] >>> MEAN_SHIFT);
            spread_sum[region] <= spread_sum[region] + SPREAD_WIDTH'(error_magnitude)
                                  - (spread_sum[region] >> SPREAD_SHIFT);
        end

    // REGION WEIGHT
    // The weight is a power of two near the inverse variance, taken from the mean absolute
    // deviation as 2 log2 with one fractional bit.
    logic [3:0] spread_msb;
    logic [5:0] spread_log;
    logic [2:0] weight_shift;

    // The bit scans use the conditional operator, not if, so an unknown bit reaches the outputs in
    // simulation instead of reading as 0.
    always_comb begin
        spread_msb = '0;
        for (int i = 0; i < 14; i++) spread_msb = spread[i] ? 4'(i) : spread_msb;
    end

    always_comb begin
        spread_log = {1'b0, spread_msb, 1'b0};
        for (int i = 1; i < 14; i++) spread_log = spread_msb == 4'(i) && spread[i - 1] ? spread_log + 6'd1 : spread_log;
    end

    always_comb begin
        if (spread_log >= 6'(WEIGHT_REFERENCE)) weight_shift = '0;
        else if (6'(WEIGHT_REFERENCE) - spread_log >= 6'(WEIGHT_SHIFT_MAX)) weight_shift = 3'(WEIGHT_SHIFT_MAX);
        else weight_shift = 3'(6'(WEIGHT_REFERENCE) - spread_log);
    end

    // STEP
    // The step counter adds each update's weight, so mu_n k_r stays the normalised 1/n weight,
    // and mu_n = 0.75 2^-msb falls in power-of-two stages.
    logic [STEP_BITS-1:0] step_count, step_next;
    logic [4:0] step_msb;
    logic last_wide, restart, update;

    always_comb begin
        step_msb = '0;
        for (int i = 0; i < STEP_BITS; i++) step_msb = step_count[i] ? 5'(i) : step_msb;
    end

    assign restart = current.wide != last_wide;
    assign update = current.enable && !restart && !clip_risk;
    assign step_next = step_count + (STEP_BITS'(1) << weight_shift);

    // LMS UPDATE
    // 0.75/256 and 0.75/384 are 3 and 2 over 1024, so the division by w is exact.
    localparam int DELTA_WIDTH = GAIN_WIDTH + 2;
    logic signed [WORD+3:0] scaled_error;
    logic signed [DELTA_WIDTH-1:0] delta;
    logic signed [GAIN_WIDTH+1:0] gain_next;
    logic [5:0] delta_shift;

    assign scaled_error = current.wide ? (WORD+4)'(error) <<< 1 : (WORD+4)'(error) * 3;
    assign delta_shift = 6'(26) + 6'(weight_shift) - 6'(step_msb);
    assign delta = (DELTA_WIDTH'(scaled_error)) <<< delta_shift;
    assign gain_next = current.pn ? $signed({2'b00, gain}) - delta : $signed({2'b00, gain}) + delta;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            gain <= GAIN_WIDTH'(1) << GAIN_FRACTION;
            step_count <= STEP_BITS'(1) << STEP_START;
            last_wide <= 1'b0;
        end else begin
            last_wide <= current.wide;
            if (restart) step_count <= STEP_BITS'(1) << STEP_RESTART;
            else if (update) begin
                if (step_next < step_count) step_count <= '1;
                else step_count <= step_next;

                if (gain_next < $signed({2'b00, GAIN_MIN, 17'b0})) gain <= {GAIN_MIN, 17'b0};
                else if (gain_next > $signed({2'b00, GAIN_MAX, 17'b0})) gain <= {GAIN_MAX, 17'b0};
                else gain <= gain_next[GAIN_WIDTH-1:0];
            end
        end

endmodule
