`timescale 1ns / 1ps

module backend_model #(
    parameter int LATENCY = 3
) (
    input  logic               clk,
    input  real                residue,
    output logic signed [11:0] r
);

    real vref;
    logic signed [11:0] pipeline [LATENCY];

    function automatic logic signed [11:0] quantise(real voltage);
        real code;
        code = $floor(voltage * 2048.0 / vref + 0.5);
        if (code > 2047.0) code = 2047.0;
        if (code < -2048.0) code = -2048.0;
        return 12'(int'(code));
    endfunction

    initial begin
        vref = model_parameters::get("vref");
        for (int i = 0; i < LATENCY; i++) pipeline[i] = '0;
    end

    // The residue of a conversion is sampled at the rising edge and reaches r
    // LATENCY - 1 edges later, so the calibration reads it LATENCY edges after sampling.
    always @(posedge clk) begin
        for (int i = LATENCY - 1; i > 0; i--) pipeline[i] <= pipeline[i - 1];
        pipeline[0] <= quantise(residue);
    end

    assign r = pipeline[LATENCY - 1];

endmodule
