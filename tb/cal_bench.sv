`timescale 1ns / 1ps

module cal_bench;

    localparam int LATENCY = 3;

    logic clk = 1'b1;
    logic reset_n;
    logic pn_enable, pn_wide_mode;
    real vin;
    logic [3:0] t;
    real residue;
    logic signed [11:0] r, dout;
    logic overrange;
    logic [23:0] g_cal;
    logic pn, pn_en, pn_wide;

    stage_model stage (.clk, .vin, .pn, .pn_en, .pn_wide, .noise_enable(1'b1), .t, .residue);
    backend_model #(.LATENCY(LATENCY)) backend (.clk, .residue, .r);
    calibration #(.LATENCY(LATENCY)) dut (
        .clk, .reset_n, .t, .r, .pn_enable, .pn_wide_mode, .pn, .pn_en, .pn_wide, .dout, .overrange, .g_cal
    );

    always #50 clk = ~clk;

    // STIMULUS
    typedef enum {TONE, LEVEL, RAMP} shape_t;
    shape_t shape;
    real vref, amplitude, frequency, level, ramp_start, ramp_step;
    longint conversion, shape_start;

    function automatic real stimulus(longint n);
        case (shape)
            TONE: return amplitude * $sin(6.283185307179586 * frequency * real'(n));
            LEVEL: return level;
            default: return ramp_start + ramp_step * real'(n - shape_start);
        endcase
    endfunction

    // OUTPUT MONITOR
    // Conversion n is sampled at falling edge n and its word is read at falling edge
    // n + LATENCY + 1, where it is compared with the ideal 12-bit word of its own input.
    localparam longint HISTORY = 16;
    localparam longint WORD_LAG = longint'(LATENCY) + 1;
    real ideal [HISTORY];
    longint valid_from;
    longint words;
    real error_max, error_square, rail_distance_max;
    int overrange_count, overrange_off_rail, wrong_sign;

    function automatic real ideal_word(real voltage);
        real word;
        word = 2048.0 * voltage / vref;
        if (word > 2047.0) word = 2047.0;
        if (word < -2048.0) word = -2048.0;
        return word;
    endfunction

    task automatic clear_monitor();
        words = 0;
        error_max = 0.0;
        error_square = 0.0;
        rail_distance_max = 0.0;
        overrange_count = 0;
        overrange_off_rail = 0;
        wrong_sign = 0;
    endtask

    always @(negedge clk) begin
        longint word_conversion;
        real error, expected;

        ideal[int'(conversion % HISTORY)] = ideal_word(vin);
        word_conversion = conversion - WORD_LAG;
        if (word_conversion >= valid_from) begin
            expected = ideal[int'(word_conversion % HISTORY)];
            error = real'(dout) - expected;
            words++;
            error_square += error * error;
            if (error > error_max) error_max = error;
            if (-error > error_max) error_max = -error;
            if (overrange) begin
                overrange_count++;
                if (dout != 12'sd2047 && dout != -12'sd2048) overrange_off_rail++;
            end
            if ((expected > 1024.0 && dout < 0) || (expected < -1024.0 && dout > 0)) wrong_sign++;
            if (expected >= 2047.0 && 2047.0 - real'(dout) > rail_distance_max) rail_distance_max = 2047.0 - real'(dout);
            if (expected <= -2048.0 && real'(dout) + 2048.0 > rail_distance_max) rail_distance_max = real'(dout) + 2048.0;
        end
        conversion++;
    end

    // The input changes on the rising edge, away from the sampling instant.
    task automatic run(longint count);
        for (longint i = 0; i < count; i++) begin
            @(posedge clk);
            vin = stimulus(conversion);
        end
    endtask

    task automatic start_shape(shape_t next);
        shape = next;
        shape_start = conversion;
    endtask

    // CHECKS
    int failures = 0;
    bit verbose = 0;

    task automatic check(string name, real value, real low, real high);
        bit pass;
        pass = value >= low && value <= high;
        if (!pass) failures++;
        if (!pass || verbose) $display("%s %s = %.6g, limits %.6g to %.6g", pass ? "pass" : "FAIL", name, value, low, high);
    endtask

    function automatic real gain_error_percent();
        return (real'(g_cal) / 8388608.0 * stage.true_gain() - 1.0) * 100.0;
    endfunction

    function automatic real gain_value();
        return real'(g_cal) / 8388608.0;
    endfunction

    function automatic real error_rms();
        return words > 0 ? $sqrt(error_square / real'(words)) : 1.0e9;
    endfunction

    // Dout is checked against the ideal word with a largest error of 12 LSB: noise is 0.8 LSB rms
    // and a gain off by 0.4% adds 2.6 LSB, while a one-conversion slip of P, pn_wide or pn_en
    // costs 128, 64 or 128 LSB and a slip of t or of the word 1024 LSB or more.
    task automatic check_words(string name, real rms_limit);
        check({name, "_words"}, real'(words), 1.0, 1.0e12);
        check({name, "_error_max_lsb"}, error_max, 0.0, 12.0);
        check({name, "_error_rms_lsb"}, error_rms(), 0.0, rms_limit);
        check({name, "_overrange_off_rail"}, real'(overrange_off_rail), 0.0, 0.0);
        check({name, "_wrong_sign"}, real'(wrong_sign), 0.0, 0.0);
    endtask

    task automatic reset_logic();
        reset_n = 1'b0;
        repeat (2) @(posedge clk);
        #10 reset_n = 1'b1;
    endtask

    // SEQUENCE
    initial begin
        real gain_before, gain_after, unknown;

        verbose = $test$plusargs("verbose");
        vref = model_parameters::get("vref");
        amplitude = vref * 10.0 ** (-0.5 / 20.0);
        frequency = 0.0999;
        shape = TONE;
        shape_start = 0;
        conversion = 0;
        valid_from = 1 << 62;
        vin = 0.0;
        pn_enable = 1'b1;
        pn_wide_mode = 1'b0;
        clear_monitor();

        // CONVERGENCE FROM RESET
        // The stage gain is 3% low. After 2^21 conversions of a -0.5 dBFS tone the estimator's
        // sigma is about 0.07%, so 0.4% is over five sigma and far from the 3% start.
        stage.gain_error = -0.03;
        reset_logic();
        check("reset_gain", gain_value(), 1.0, 1.0);
        run(1 << 21);
        check("converge_gain_error_pct", gain_error_percent(), -0.4, 0.4);
        valid_from = conversion;
        clear_monitor();
        run(1 << 14);
        check_words("converge", 1.5);

        // PN OFF AND ON
        // With PN off g_cal must hold to the bit once the last conversion with PN has passed,
        // 2 synchroniser and LATENCY + 1 pipeline cycles after the request.
        clear_monitor();
        pn_enable = 1'b0;
        run(WORD_LAG + 3);
        gain_before = gain_value();
        check("pn_off_pn_en", real'(pn_en), 0.0, 0.0);
        run(1 << 16);
        gain_after = gain_value();
        check("pn_off_gain_change", gain_after - gain_before, 0.0, 0.0);
        check_words("pn_off", 1.5);

        clear_monitor();
        pn_enable = 1'b1;
        run(1 << 16);
        check("pn_on_gain_moves", gain_value() != gain_after ? 1.0 : 0.0, 1.0, 1.0);
        check("pn_on_gain_error_pct", gain_error_percent(), -0.4, 0.4);
        check_words("pn_on", 1.5);

        // OVERLOAD
        // Held at 1.47 Vref, one PN sign clips the backend and the other does not, so every
        // conversion must be skipped and g_cal must hold to the bit.
        for (int side = 0; side < 2; side++) begin
            string name;
            name = side == 0 ? "plus_1p47_vref" : "minus_1p47_vref";
            start_shape(LEVEL);
            level = side == 0 ? 1.47 * vref : -1.47 * vref;
            run(WORD_LAG + 1);
            gain_before = gain_value();
            clear_monitor();
            run(4096);
            check({name, "_gain_change"}, gain_value() - gain_before, 0.0, 0.0);
            check_words(name, 0.0);
            check({name, "_overrange"}, real'(overrange_count), 4096.0, 4096.0);
        end

        // A tone of 1.6 Vref clips the backend on a third of its conversions. Over 2^18 of
        // them the sigma of g_cal is about 0.04%, so a change of 0.15% is a bias.
        start_shape(TONE);
        run(1 << 14);
        gain_before = gain_value();
        amplitude = 1.6 * vref;
        valid_from = 1 << 62;
        run(1 << 18);
        check("overload_gain_change_pct", (gain_value() / gain_before - 1.0) * 100.0, -0.15, 0.15);
        amplitude = vref * 10.0 ** (-0.5 / 20.0);
        run(1 << 14);
        valid_from = conversion;
        clear_monitor();
        run(1 << 14);
        check_words("after_overload", 1.5);

        // FULL SCALE AND BEYOND
        // At +-Vref the unsaturated word sits on the rail with 0.8 LSB of noise, so Dout must
        // stay within 4 LSB of it. Beyond, every word is on the rail with overrange.
        for (int side = 0; side < 2; side++) begin
            string name;
            name = side == 0 ? "plus_vref" : "minus_vref";
            start_shape(LEVEL);
            level = side == 0 ? vref : -vref;
            run(WORD_LAG + 1);
            clear_monitor();
            run(4096);
            check_words(name, 1.5);
            check({name, "_rail_distance_lsb"}, rail_distance_max, 0.0, 4.0);
            check({name, "_overrange"}, real'(overrange_count), 1.0, 4096.0);
        end
        for (int side = 0; side < 2; side++) begin
            string name;
            name = side == 0 ? "plus_1p3_vref" : "minus_1p3_vref";
            start_shape(LEVEL);
            level = side == 0 ? 1.3 * vref : -1.3 * vref;
            run(WORD_LAG + 1);
            clear_monitor();
            run(4096);
            check_words(name, 0.0);
            check({name, "_overrange"}, real'(overrange_count), 4096.0, 4096.0);
        end

        // A slow ramp over +-1.4 Vref crosses every region and both rails.
        start_shape(RAMP);
        ramp_start = -1.4 * vref;
        ramp_step = 2.8 * vref / 65536.0;
        vin = ramp_start;
        run(WORD_LAG + 1);
        clear_monitor();
        run(65536);
        check_words("ramp", 1.5);
        check("ramp_overrange", real'(overrange_count), 1.0, 65536.0);
        check("held_gain_error_pct", gain_error_percent(), -0.4, 0.4);

        // PN WIDTH
        // A change of width alone keeps the gain, and each change restarts the step at the
        // held gain's weight of 2^20.
        start_shape(TONE);
        run(1 << 14);
        clear_monitor();
        pn_wide_mode = 1'b1;
        run(WORD_LAG + 3);
        check("wide_pn_wide", real'(pn_wide), 1.0, 1.0);
        check("wide_restart_step", real'(dut.step_count), 1048576.0, 1048576.0 + 16.0 * 4.0);
        run(1 << 16);
        check("wide_gain_error_pct", gain_error_percent(), -0.4, 0.4);
        check_words("wide", 1.5);

        clear_monitor();
        pn_wide_mode = 1'b0;
        run(WORD_LAG + 3);
        check("normal_restart_step", real'(dut.step_count), 1048576.0, 1048576.0 + 16.0 * 4.0);
        run(1 << 16);
        check("normal_gain_error_pct", gain_error_percent(), -0.4, 0.4);
        check_words("normal", 1.5);

        // The gain then steps by 1% with the width. After 2^21 conversions the restart leaves
        // about 0.1% of the step and 0.08% of noise, where without it 0.5% would remain.
        stage.gain_error = -0.02;
        pn_wide_mode = 1'b1;
        run(1 << 21);
        check("wide_step_gain_error_pct", gain_error_percent(), -0.3, 0.3);
        clear_monitor();
        run(1 << 14);
        check_words("wide_step", 1.5);

        // RESET IN A RUN
        // Reset clears the gain to 1 and every output to its reset value, and the gain then
        // converges again from 1% away as in the first case.
        @(posedge clk);
        #10 reset_n = 1'b0;
        #5;
        unknown = 0.0;
        if (g_cal != 24'h80_0000) unknown += 1.0;
        if (dout != 12'sd0 || overrange != 1'b0) unknown += 1.0;
        if (pn_en != 1'b0 || pn_wide != 1'b0) unknown += 1.0;
        check("mid_reset_outputs_off_reset_value", unknown, 0.0, 0.0);
        @(posedge clk);
        #10 reset_n = 1'b1;
        valid_from = 1 << 62;
        run(1 << 21);
        check("reset_gain_error_pct", gain_error_percent(), -0.4, 0.4);
        valid_from = conversion;
        clear_monitor();
        run(1 << 14);
        check_words("after_reset", 1.5);

        // GAIN LIMITS
        // A stage gain 40% low asks for g_cal = 1.67 and one 40% high for 0.71, both beyond the
        // limits. g_cal must reach 1.25 or 0.75 within 2^21 conversions and never pass it, though
        // single updates may step back from it. Above unit gain the 1/n step converges slowly, so
        // the high side needs the whole run.
        for (int side = 0; side < 2; side++) begin
            string name;
            real limit, distance_max;
            int beyond;
            name = side == 0 ? "gain_low_40pct" : "gain_high_40pct";
            limit = side == 0 ? 1.25 : 0.75;
            stage.gain_error = side == 0 ? -0.40 : 0.40;
            reset_logic();
            run(1 << 21);
            beyond = 0;
            distance_max = 0.0;
            for (int i = 0; i < 4096; i++) begin
                run(1);
                if (side == 0 ? gain_value() > limit : gain_value() < limit) beyond++;
                if (side == 0 ? limit - gain_value() > distance_max : gain_value() - limit > distance_max)
                    distance_max = side == 0 ? limit - gain_value() : gain_value() - limit;
            end
            check({name, "_conversions_beyond_limit"}, real'(beyond), 0.0, 0.0);
            check({name, "_distance_max_pct"}, distance_max * 100.0, 0.0, 0.1);
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
