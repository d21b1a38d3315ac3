`timescale 1ns / 1ps

module stage_model (
    input  logic       clk,
    input  real        vin,
    input  logic       pn,
    input  logic       pn_en,
    input  logic       pn_wide,
    input  logic       noise_enable,
    output logic [3:0] t,
    output real        residue
);

    // PARAMETERS
    real vref, cs, cf, csh, cpn_normal, cpn_wide, cp, noise_rms;
    real threshold [4];
    real ota_vout [$], ota_gain [$];
    real feedback;
    real gain_error;

    // STATISTICS OF THE RECORD
    real gain_sum;
    longint conversions;

    // NOISE
    // xorshift64* with Box-Muller, so a seed fixes the record on every simulator.
    longint unsigned noise_state;
    real spare_normal;
    bit spare_ready;

    function automatic longint unsigned next_random();
        noise_state ^= noise_state >> 12;
        noise_state ^= noise_state << 25;
        noise_state ^= noise_state >> 27;
        return noise_state * 64'h2545_F491_4F6C_DD1D;
    endfunction

    function automatic real uniform();
        return (real'(next_random() >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real normal();
        real radius, angle;
        if (spare_ready) begin
            spare_ready = 0;
            return spare_normal;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 6.283185307179586 * uniform();
        spare_normal = radius * $sin(angle);
        spare_ready = 1;
        return radius * $cos(angle);
    endfunction

    // OTA GAIN
    // Linear between table points, held at the end values outside the table.
    function automatic real ota_dc_gain(real vout);
        int last;
        last = ota_vout.size() - 1;
        if (vout <= ota_vout[0]) return ota_gain[0];
        if (vout >= ota_vout[last]) return ota_gain[last];
        for (int i = 1; i <= last; i++)
            if (vout <= ota_vout[i])
                return ota_gain[i - 1] + (ota_gain[i] - ota_gain[i - 1])
                       * (vout - ota_vout[i - 1]) / (ota_vout[i] - ota_vout[i - 1]);
        return ota_gain[last];
    endfunction

    function automatic real closed_loop(real vout);
        return 1.0 / (1.0 + 1.0 / (ota_dc_gain(vout) * feedback));
    endfunction

    // Signal gain relative to the ideal 2, with a averaged over the conversions so far.
    function automatic real true_gain();
        return (conversions > 0 ? gain_sum / real'(conversions) : closed_loop(0.0))
               * (1.0 + cs / cf) * (1.0 + gain_error) / 2.0;
    endfunction

    // LOAD
    initial begin
        int points;
        longint unsigned seed;

        vref = model_parameters::get("vref");
        cs = model_parameters::get("cs");
        cf = model_parameters::get("cf");
        csh = model_parameters::get("csh");
        cpn_normal = model_parameters::get("cpn_normal");
        cpn_wide = model_parameters::get("cpn_wide");
        cp = model_parameters::get("cp");
        threshold[0] = model_parameters::get("threshold_m3");
        threshold[1] = model_parameters::get("threshold_m1");
        threshold[2] = model_parameters::get("threshold_p1");
        threshold[3] = model_parameters::get("threshold_p3");
        noise_rms = model_parameters::get("noise_residue_rms");

        points = int'(model_parameters::get("ota_points"));
        if (real'(points) != model_parameters::get("ota_points") || points < 2)
            $fatal(1, "model: ota_points must be an integer of at least 2");
        for (int i = 0; i < points; i++) begin
            ota_vout.push_back(model_parameters::get($sformatf("ota_vout_%0d", i)));
            ota_gain.push_back(model_parameters::get($sformatf("ota_gain_%0d", i)));
            if (ota_gain[i] <= 0.0) $fatal(1, "model: ota_gain_%0d is not positive", i);
            if (i > 0 && ota_vout[i] <= ota_vout[i - 1]) $fatal(1, "model: ota_vout_%0d does not rise", i);
        end

        if (vref <= 0.0 || cs <= 0.0 || cf <= 0.0 || csh <= 0.0 || cpn_normal <= 0.0 || cpn_wide <= 0.0
            || cp < 0.0 || noise_rms < 0.0)
            $fatal(1, "model: a reference, capacitor or noise value is out of range");
        for (int i = 1; i < 4; i++)
            if (threshold[i] <= threshold[i - 1]) $fatal(1, "model: comparator thresholds do not rise");

        feedback = cf / (cs + cf + csh + cpn_normal + cpn_wide + cp);

        gain_error = 0.0;
        void'($value$plusargs("gain_error=%f", gain_error));
        seed = 1;
        void'($value$plusargs("seed=%d", seed));
        noise_state = seed * 64'h9E37_79B9_7F4A_7C15 ^ 64'hD1B5_4A32_D192_ED03;
        if (noise_state == 0) noise_state = 64'h1;
        spare_ready = 0;

        gain_sum = 0.0;
        conversions = 0;
        t = '0;
        residue = 0.0;
    end

    // CONVERSION
    // The falling edge is the sampling instant. pn, pn_en and pn_wide are registered there and
    // act in the amplify phase that follows. t is cleared at the edge and decided 5 ns later,
    // and the residue is held until 1 ns after the rising edge, when the outputs are shorted.
    real vi, bracket, vout, a, cpn_on;
    int dac, shift, polarity;
    logic [3:0] decision;

    always @(negedge clk) begin
        vi = vin;
        for (int i = 0; i < 4; i++) decision[i] = vi > threshold[i];
        dac = decision[2] ? 1 : (decision[1] ? 0 : -1);
        shift = decision[3] ? 1 : (decision[0] ? 0 : -1);
        polarity = pn ? 1 : -1;
        cpn_on = pn_en ? cpn_normal + (pn_wide ? cpn_wide : 0.0) : 0.0;

        bracket = (1.0 + cs / cf) * vi - (cs / cf) * dac * vref - (csh / cf) * shift * vref
                  + (cpn_on / cf) * polarity * vref;

        vout = bracket * (1.0 + gain_error);
        repeat (2) begin
            a = closed_loop(vout);
            vout = a * bracket * (1.0 + gain_error);
        end

        gain_sum += a;
        conversions++;

        t = '0;
        #5 t = decision;
        residue = vout + (noise_enable ? noise_rms * normal() : 0.0);
    end

    always @(posedge clk) #1 residue = 0.0;

endmodule
