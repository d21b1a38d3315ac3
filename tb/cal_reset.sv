`timescale 1ns / 1ps

module cal_reset;

    logic clk = 1'b1;
    logic reset_n;
    logic [3:0] t;
    logic signed [11:0] r;
    logic pn_enable, pn_wide_mode;
    logic pn, pn_en, pn_wide, overrange;
    logic signed [11:0] dout;
    logic [23:0] g_cal;

    calibration dut (
        .clk, .reset_n, .t, .r, .pn_enable, .pn_wide_mode, .pn, .pn_en, .pn_wide, .dout, .overrange, .g_cal
    );

    always #50 clk = ~clk;

    // UNKNOWN OUTPUT BITS
    // A bit counts once, however often it is seen unknown.
    logic [39:0] unknown_seen = '0;
    int samples = 0;

    task automatic sample_outputs();
        logic [39:0] outputs;
        outputs = {pn, pn_en, pn_wide, overrange, dout, g_cal};
        for (int i = 0; i < 40; i++) if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_seen[i] = 1'b1;
        sample_registers();
        samples++;
    endtask

    // UNKNOWN REGISTER BITS
    // Every register is read inside the design as well, because a register without reset can hide
    // behind logic that masks it at the outputs.
    logic [63:0] register_unknown_seen [40];

    initial for (int key = 0; key < 40; key++) register_unknown_seen[key] = '0;

    task automatic note_register(int key, logic [63:0] value);
        for (int i = 0; i < 64; i++) if (value[i] === 1'bx || value[i] === 1'bz) register_unknown_seen[key][i] = 1'b1;
    endtask

    task automatic sample_registers();
        note_register(0, 64'(dut.enable_sync));
        note_register(1, 64'(dut.wide_sync));
        note_register(2, 64'(dut.lfsr));
        note_register(3, 64'({dut.pn_en, dut.pn_wide, dut.overrange, dut.last_wide}));
        note_register(4, 64'(dut.dout));
        note_register(5, 64'(dut.gain));
        note_register(6, 64'(dut.step_count));
        for (int i = 0; i < 3; i++) note_register(10 + i, 64'(dut.delay[i]));
        for (int i = 0; i < 5; i++) begin
            note_register(20 + i, 64'(dut.mean_sum[i]));
            note_register(30 + i, 64'(dut.spread_sum[i]));
        end
    endtask

    // INPUTS
    // Known inputs follow a fixed pseudo-random sequence, so the logic leaves its reset state.
    int unsigned pattern = 32'h1234_5678;

    task automatic drive_inputs();
        pattern = pattern ^ (pattern << 13);
        pattern = pattern ^ (pattern >> 17);
        pattern = pattern ^ (pattern << 5);
        t = pattern[3:0];
        r = pattern[19:8];
    endtask

    initial begin
        int unknown;

        // Power-up: every input unknown, then reset asserted before the first edge.
        t = 'x;
        r = 'x;
        pn_enable = 1'bx;
        pn_wide_mode = 1'bx;
        reset_n = 1'bx;
        #1 reset_n = 1'b0;
        #1 sample_outputs();

        // Outputs must be known through reset while the inputs are still unknown.
        repeat (2) begin
            @(negedge clk);
            sample_outputs();
        end

        pn_enable = 1'b1;
        pn_wide_mode = 1'b0;
        drive_inputs();
        repeat (2) begin
            @(negedge clk);
            sample_outputs();
        end
        #10 reset_n = 1'b1;

        // Run with known inputs, switching the modes, and check on every falling edge.
        for (int cycle = 0; cycle < 400; cycle++) begin
            @(posedge clk);
            #10 drive_inputs();
            if (cycle == 150) pn_wide_mode = 1'b1;
            if (cycle == 250) pn_enable = 1'b0;
            @(negedge clk);
            sample_outputs();
        end

        // A second reset in the run, asynchronous to the clock.
        #13 reset_n = 1'b0;
        #1 sample_outputs();
        @(negedge clk);
        sample_outputs();
        #20 reset_n = 1'b1;
        for (int cycle = 0; cycle < 50; cycle++) begin
            @(negedge clk);
            sample_outputs();
        end

        unknown = 0;
        for (int i = 0; i < 40; i++) if (unknown_seen[i]) unknown++;
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        unknown = 0;
        for (int key = 0; key < 40; key++) unknown += $countones(register_unknown_seen[key]);
        $display("unknown_register_bits = %0d", unknown);
        $finish;
    end

endmodule
