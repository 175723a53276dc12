// ----------------------------------------------------------------------------
// model_draws.sv  start-up search over seeded mismatch draws
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_draws;

    `include "model_harness.svh"

    localparam int SEARCH_MAX = 200;

    string params_path;
    int    draws;
    int    seed;
    int    clocks;
    real   pre;
    bit    nominal;

    // The die and the noise take separate seeds so that a draw's die does not
    // depend on how many noise samples the draws before it used. With
    // +nominal every draw is the nominal die.
    initial begin
        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "draws: +params=FILE is missing");
        if (!$value$plusargs("draws=%d", draws) || draws < 1) $fatal(1, "draws: +draws=N is missing");
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "draws: +seed=S is missing");
        nominal = $test$plusargs("nominal");

        model.load(params_path);
        model.die_seed   = seed;
        model.noise_seed = seed ^ 32'h5bd1e995;

        for (int draw = 0; draw < draws; draw++) begin
            rst_n = 1'b0;
            if (nominal) model.nominal_die();
            else model.draw_die();
            model.restart();
            pre = model.imbalance(5'd16, 1'b0);

            // Two clocks in reset, released after a falling edge
            repeat (2) @(posedge clk);
            @(negedge clk);
            #1 rst_n = 1'b1;

            clocks = 0;
            while (done !== 1'b1) begin
                @(posedge clk);
                clocks++;
                if (clocks > SEARCH_MAX) $fatal(1, "draws: draw %0d gave no DONE in %0d clocks", draw, SEARCH_MAX);
            end
            repeat (4) @(posedge clk);

            $display("%0d %.1f %.4f %.4f", draw, trim + 0.5 * trimh,
                     100.0 * pre, 100.0 * model.imbalance(trim, trimh));
        end
        $finish;
    end

endmodule
