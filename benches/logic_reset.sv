// ----------------------------------------------------------------------------
// logic_reset.sv  unknown outputs of the logic from an unknown start
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_reset;

    localparam real PERIOD      = 500.0;
    localparam real SAMPLE      = 25.0;
    localparam real RESET_FALL  = 100.0;
    localparam real CLOCK_START = 2000.0;
    localparam real BS_START    = 4000.0;
    localparam real RELEASE     = 10001.0;
    localparam int  AFTER_DONE  = 100;
    localparam int  SEARCH_MAX  = 200;
    localparam int  BITS        = 73;

    // Every input of the logic starts unknown, and so does every register
    logic        clk;
    logic        rst_n;
    logic        bs;
    logic        cmp;
    logic [31:0] tap1;
    logic [31:0] tap2;
    logic [4:0]  trim;
    logic        trimh;
    logic        cal;
    logic        cmpclk;
    logic        done;

    esstilt_logic logic_core (.*);

    // CMP stays unknown until the comparator's first evaluation, as the SR
    // latch of a fresh die would leave it
    logic model_cmp;
    bit   cmp_known = 1'b0;

    esstilt_model model (
        .clk    (clk),
        .tap1   (tap1),
        .tap2   (tap2),
        .trim   (trim),
        .trimh  (trimh),
        .cal    (cal),
        .cmpclk (cmpclk),
        .cmp    (model_cmp)
    );

    assign cmp = cmp_known ? model_cmp : 1'bx;

    always @(posedge cmpclk) if (rst_n === 1'b1) cmp_known = 1'b1;

    // ------------------------------------------------------------------------
    // Count of unknown output bits
    // ------------------------------------------------------------------------
    bit counting = 1'b0;
    int unknown  = 0;
    int samples  = 0;

    function automatic int unknown_bits();
        logic [BITS-1:0] outputs;
        int              count;
        outputs = {tap1, tap2, trim, trimh, cal, cmpclk, done};
        count = 0;
        for (int i = 0; i < BITS; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        return count;
    endfunction

    // Sampled every 25 ns and at every change of an output
    initial begin
        #(RESET_FALL + 1.0);
        counting = 1'b1;
        forever begin
            unknown += unknown_bits();
            samples++;
            #(SAMPLE);
        end
    end

    always @(tap1 or tap2 or trim or trimh or cal or cmpclk or done) if (counting) begin
        unknown += unknown_bits();
        samples++;
    end

    // ------------------------------------------------------------------------
    // Inputs
    // ------------------------------------------------------------------------
    initial begin
        #(CLOCK_START) clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // BS from a 16-bit maximal-length register, changed 1 ns after each
    // falling edge
    logic [15:0] random_bits = 16'hACE1;

    initial begin
        #(BS_START);
        forever begin
            @(negedge clk);
            #1;
            random_bits = {random_bits[14:0], random_bits[15] ^ random_bits[13] ^ random_bits[12] ^ random_bits[10]};
            bs = random_bits[0];
        end
    end

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    string params_path;
    int    before_reset;
    int    clocks;

    initial begin
        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "reset test: +params=FILE is missing");

        #(RESET_FALL - 1.0);
        before_reset = unknown_bits();
        if (before_reset != BITS)
            $fatal(1, "reset test: %0d of the %0d output bits are unknown before reset, so the start is not unknown",
                   before_reset, BITS);
        #1 rst_n = 1'b0;

        // The model takes its first clock once RST_N has risen
        #(RELEASE - RESET_FALL);
        model.noise_on = 1'b0;
        model.load(params_path);
        model.restart();
        rst_n = 1'b1;

        clocks = 0;
        while (done !== 1'b1) begin
            @(posedge clk);
            #1;
            clocks++;
            if (clocks > SEARCH_MAX) $fatal(1, "reset test: no DONE within %0d clocks of the release", SEARCH_MAX);
        end
        repeat (AFTER_DONE) @(posedge clk);
        #(PERIOD / 4);

        $display("%0d of %0d output bits unknown before reset", before_reset, BITS);
        $display("search ended on %0d.%0d after %0d clocks", trim, 5 * trimh, clocks);
        $display("%0d unknown output bits in %0d samples", unknown, samples);
        $finish;
    end

endmodule
