// ----------------------------------------------------------------------------
// model_record.sv  clock-period record of the logic and the model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_record;

    `include "model_harness.svh"

    localparam real RELEASE = 30000.0;

    // RST_N rises 1 ns after the falling edge at 30 us, clear of the edge
    initial #(RELEASE + 1.0) rst_n = 1'b1;

    // ------------------------------------------------------------------------
    // Stream file
    // ------------------------------------------------------------------------
    bit stream [$];

    task automatic read_stream(input string path);
        int    file;
        int    line_number;
        string line;
        string text;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "record: cannot open stream file %s", path);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            text = "";
            void'($sscanf(line, "%s", text));
            if (text == "1") stream.push_back(1'b1);
            else if (text == "0") stream.push_back(1'b0);
            else $fatal(1, "record: %s line %0d is not a bit: %s", path, line_number, line);
        end
        $fclose(file);
        if (stream.size() == 0) $fatal(1, "record: stream file %s holds no bit", path);
    endtask

    // ------------------------------------------------------------------------
    // Analytic density at full scale
    // ------------------------------------------------------------------------
    task automatic write_density(input string path);
        int  file;
        real f;
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "record: cannot write %s", path);
        for (int i = 0; i <= 120; i++) begin
            f = 10.0 ** (i / 20.0);
            $fdisplay(file, "%.6e %.6e", f, model.density(f, 1.0));
        end
        $fclose(file);
    endtask

    // ------------------------------------------------------------------------
    // Edge trace
    // ------------------------------------------------------------------------
    // The state at each clock edge, and the inputs that the model takes there,
    // read 1 ps later once the logic has settled
    string trace_path;
    int    trace;
    real   edge_time;
    real   edge_vdiff;
    real   edge_integral;
    logic  edge_level;

    initial if ($value$plusargs("trace=%s", trace_path)) begin
        trace = $fopen(trace_path, "w");
        if (trace == 0) $fatal(1, "record: cannot write %s", trace_path);
        forever begin
            @(clk);
            model.advance(model.now());
            edge_time     = model.now();
            edge_level    = clk;
            edge_vdiff    = model.vdiff;
            edge_integral = model.vdiff_integral;
            #0.001;
            $fdisplay(trace, "%.6e %0d %h %h %0d %0d %0d %.12e %.12e", edge_time, edge_level,
                      tap1, tap2, trim, trimh, cal, edge_vdiff, edge_integral);
            $fflush(trace);
        end
    end

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    string params_path;
    string stream_path;
    string out_path;
    string density_path;
    int    noise_seed;
    int    die_seed;
    int    out;
    real   last_integral;
    real   integral;

    initial begin
        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "record: +params=FILE is missing");
        if (!$value$plusargs("stream=%s", stream_path)) $fatal(1, "record: +stream=FILE is missing");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "record: +out=FILE is missing");
        if (!$value$plusargs("seed=%d", noise_seed)) noise_seed = 1;

        model.load(params_path);
        model.noise_seed = noise_seed;
        if ($value$plusargs("die_seed=%d", die_seed)) begin
            model.die_seed = die_seed;
            model.draw_die();
        end
        model.restart();
        read_stream(stream_path);
        if ($value$plusargs("density=%s", density_path)) write_density(density_path);

        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "record: cannot write %s", out_path);

        // BS changes 1 ns after each falling edge, as in the transistor
        // benches, and the logic takes it at the next rising edge
        @(posedge clk);
        model.advance(model.now());
        last_integral = model.vdiff_integral;
        for (int k = 0; k < stream.size(); k++) begin
            fork
                begin
                    @(negedge clk);
                    #1 bs = stream[k];
                end
            join_none
            @(posedge clk);
            model.advance(model.now());
            integral = model.vdiff_integral;
            $fdisplay(out, "%.6e %.9e %.1f %0d %0d", model.now(),
                      (integral - last_integral) / (PERIOD * 1.0e-9),
                      trim + 0.5 * trimh, cal, done);
            last_integral = integral;
        end
        $fclose(out);
        $finish;
    end

endmodule
