`timescale 1ns / 1ps

module record;

    localparam int LATENCY = 3;

    logic clk = 1'b1;
    logic reset_n = 1'b0;
    real vin = 0.0;
    logic [3:0] t;
    real residue;
    logic signed [11:0] r, dout;
    logic overrange;
    logic [23:0] g_cal;
    logic calibration_pn, calibration_pn_en, calibration_pn_wide;
    logic point_pn = 1'b0;
    logic points_mode = 1'b0;
    logic stage_pn, stage_pn_en, stage_pn_wide;

    assign stage_pn = points_mode ? point_pn : calibration_pn;
    assign stage_pn_en = points_mode ? 1'b1 : calibration_pn_en;
    assign stage_pn_wide = points_mode ? 1'b0 : calibration_pn_wide;

    stage_model stage (
        .clk, .vin, .pn(stage_pn), .pn_en(stage_pn_en), .pn_wide(stage_pn_wide),
        .noise_enable(!points_mode), .t, .residue
    );

    backend_model #(.LATENCY(LATENCY)) backend (.clk, .residue, .r);

    calibration #(.LATENCY(LATENCY)) logic_under_test (
        .clk, .reset_n, .t, .r, .pn_enable(1'b1), .pn_wide_mode(1'b0),
        .pn(calibration_pn), .pn_en(calibration_pn_en), .pn_wide(calibration_pn_wide),
        .dout, .overrange, .g_cal
    );

    // CLOCK
    // High is the track phase. Falling edges at 50 ns + 100 ns n are the sampling instants.
    always #50 clk = ~clk;

    // RECORD MODE
    // A coherent tone, the calibration running from reset, and the last M output words kept.
    task automatic run_record(longint conversions);
        int bin, length, fd, phase, slot, trace;
        longint conversion, seed;
        real amplitude_dbfs, amplitude, vref;
        string out_path, summary_path, trace_path;
        int words [];

        if (!$value$plusargs("bin=%d", bin)) $fatal(1, "record: +bin=K is missing");
        if (!$value$plusargs("record=%d", length)) $fatal(1, "record: +record=M is missing");
        if (!$value$plusargs("amplitude_dbfs=%f", amplitude_dbfs)) $fatal(1, "record: +amplitude_dbfs is missing");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "record: +out=FILE is missing");
        if (!$value$plusargs("summary=%s", summary_path)) $fatal(1, "record: +summary=FILE is missing");
        if (length < 2 || longint'(length) > conversions) $fatal(1, "record: +record must lie between 2 and +conversions");
        if (bin < 1 || 2 * bin >= length) $fatal(1, "record: +bin must lie between 1 and M/2");

        trace = 0;
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace = $fopen(trace_path, "w");
            if (trace == 0) $fatal(1, "record: cannot write %s", trace_path);
        end

        vref = model_parameters::get("vref");
        amplitude = vref * 10.0 ** (amplitude_dbfs / 20.0);
        words = new[length];

        @(posedge clk);
        #10 reset_n = 1'b1;

        // The input changes on the rising edge, away from the sampling instant. Conversion n is
        // sampled at falling edge n and its word is in dout from rising edge n + LATENCY + 1,
        // so it is read at falling edge n + LATENCY + 1.
        // The seed also sets the starting phase of the tone, so each seed pairs the fixed PN
        // sequence with another stretch of the tone.
        seed = 1;
        void'($value$plusargs("seed=%d", seed));
        phase = int'((seed * 64'd7919) % longint'(length));
        for (longint n = 0; n < conversions + longint'(LATENCY) + 1; n++) begin
            @(posedge clk);
            if (n < conversions) begin
                vin = amplitude * $sin(6.283185307179586 * real'(phase) / real'(length));
                phase = (phase + bin) % length;
            end
            @(negedge clk);
            conversion = n - longint'(LATENCY) - 1;
            // g_cal at each power of two, then every 2^12 conversions
            if (trace != 0 && conversion > 0 && ((conversion & (conversion - 1)) == 0 || conversion % 4096 == 0))
                $fdisplay(trace, "%0d %.9f", conversion, real'(g_cal) / 8388608.0);
            if (conversion >= conversions - longint'(length)) begin
                slot = int'(conversion % longint'(length));
                words[slot] = int'(dout);
            end
        end

        if (trace != 0) $fclose(trace);
        fd = $fopen(out_path, "w");
        if (fd == 0) $fatal(1, "record: cannot write %s", out_path);
        for (longint n = conversions - longint'(length); n < conversions; n++) begin
            slot = int'(n % longint'(length));
            $fdisplay(fd, "%0d", words[slot]);
        end
        $fclose(fd);

        fd = $fopen(summary_path, "w");
        if (fd == 0) $fatal(1, "record: cannot write %s", summary_path);
        $fdisplay(fd, "gcal %.9f", real'(g_cal) / 8388608.0);
        $fdisplay(fd, "true_gain %.9f", stage.true_gain());
        $fdisplay(fd, "conversions %0d", conversions);
        $fclose(fd);
    endtask

    // POINTS MODE
    // One conversion a line with the given input and PN bit, PN enabled at normal width and
    // no noise, as a transistor run on the same inputs.
    task automatic run_points(string points_path);
        int fd, count, number, polarity;
        string out_path, line;
        real inputs [$], value;
        logic polarities [$];

        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "record: +out=FILE is missing");
        fd = $fopen(points_path, "r");
        if (fd == 0) $fatal(1, "record: cannot open %s", points_path);
        number = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            number++;
            if (line == "\n" || line.len() == 0) continue;
            count = $sscanf(line, "%f %d", value, polarity);
            if (count != 2 || (polarity != 0 && polarity != 1))
                $fatal(1, "record: %s line %0d is not vin and pn: %s", points_path, number, line);
            inputs.push_back(value);
            polarities.push_back(polarity[0]);
        end
        $fclose(fd);
        if (inputs.size() == 0) $fatal(1, "record: %s holds no points", points_path);

        points_mode = 1'b1;
        fd = $fopen(out_path, "w");
        if (fd == 0) $fatal(1, "record: cannot write %s", out_path);
        foreach (inputs[i]) begin
            vin = inputs[i];
            point_pn = polarities[i];
            @(posedge clk);
            $fdisplay(fd, "%.9g %0d %0d %0d %0d %0d %.9e", inputs[i], t[0], t[1], t[2], t[3], point_pn, residue);
        end
        $fclose(fd);
    endtask

    initial begin
        string points_path;
        longint conversions;

        if ($value$plusargs("points=%s", points_path)) run_points(points_path);
        else begin
            if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "record: +conversions=N is missing");
            run_record(conversions);
        end
        $finish;
    end

endmodule
