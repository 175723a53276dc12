// ----------------------------------------------------------------------------
// logic_bench.sv  search and tap logic checked around the model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_bench;

    `include "model_harness.svh"

    localparam int WATCHED = 128;

    integer passed = 0;
    integer failed = 0;

    task automatic check(input string name, input bit ok);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    // ------------------------------------------------------------------------
    // Clock edges and output changes
    // ------------------------------------------------------------------------
    // The logic's outputs change in the update region of an edge, after
    // these blocks have noted its time, so a change at an edge reads the
    // same time as the edge.
    realtime last_rise = -1.0;
    realtime last_fall = -1.0;
    int      edge_number = 0;

    always @(posedge clk) begin
        last_rise = $realtime;
        if (rst_n === 1'b1) edge_number++;
    end

    always @(negedge clk) last_fall = $realtime;

    always @(posedge rst_n) edge_number = 0;

    int control_off_edge = 0;
    int tap1_off_edge    = 0;
    int tap2_off_edge    = 0;
    int tap1_changes     = 0;
    int tap2_changes     = 0;

    always @(trim or trimh or cal or cmpclk or done)
        if (rst_n === 1'b1 && $realtime != last_rise) control_off_edge++;

    always @(tap1) if (rst_n === 1'b1) begin
        tap1_changes++;
        if ($realtime != last_fall) tap1_off_edge++;
    end

    always @(tap2) if (rst_n === 1'b1) begin
        tap2_changes++;
        if ($realtime != last_rise) tap2_off_edge++;
    end

    // CMPCLK pulses by the rising edges that start and end them
    int      pulses = 0;
    int      pulse_start_edge [0:7];
    int      pulse_end_edge   [0:7];
    realtime pulse_width      [0:7];
    realtime pulse_start;

    always @(posedge cmpclk) if (rst_n === 1'b1) begin
        pulse_start = $realtime;
        if (pulses < 8) pulse_start_edge[pulses] = edge_number;
    end

    always @(negedge cmpclk) if (rst_n === 1'b1) begin
        if (pulses < 8) begin
            pulse_end_edge[pulses] = edge_number;
            pulse_width[pulses]    = $realtime - pulse_start;
        end
        pulses++;
    end

    // FIR of the bench, shifted with BS as it stands at each rising edge
    logic [31:0] fir_reference = '0;

    always @(posedge clk or negedge rst_n)
        if (rst_n !== 1'b1) fir_reference = '0;
        else                fir_reference = {fir_reference[30:0], bs};

    // ------------------------------------------------------------------------
    // Dies and what their currents call for
    // ------------------------------------------------------------------------
    real p_total [1:2];
    real n_total [1:2];

    // P/N at code 16 is 1 + imbalance, the N units scaled to make it so. The
    // change waits for 100 ns after a rising edge, where the model may be
    // advanced.
    task automatic program_die(input real imbalance);
        @(posedge clk);
        #100;
        model.advance(model.now());
        for (int p = 0; p < 64; p++) begin
            model.ip[p] = model.ip_nominal[p];
            model.in[p] = model.in_nominal[p] / (1.0 + imbalance);
        end
        model.die_changed();
        for (int b = 1; b <= 2; b++) begin
            p_total[b] = 0.0;
            n_total[b] = 0.0;
            for (int k = 0; k < 32; k++) begin
                p_total[b] += model.ip[(b - 1) * 32 + k];
                n_total[b] += model.in[(b - 1) * 32 + k];
            end
        end
    endtask

    // Output during CAL once settled, every pair of both benches into A
    function automatic real cal_level(input logic [4:0] code, input logic half);
        real p_sum;
        real n_sum;
        p_sum = 0.0;
        n_sum = 0.0;
        for (int p = 0; p < 64; p++) begin
            p_sum += model.ip[p];
            n_sum += model.in[p];
        end
        return model.rf * (p_sum - model.factor(code, half) * n_sum) + model.tia_offset;
    endfunction

    // The truncating search ends on the largest code at which the settled
    // output leaves the comparator high, or on 0
    function automatic int expected_code();
        int code;
        code = 0;
        for (int c = 1; c < 32; c++)
            if (cal_level(c, 1'b0) > model.cmp_threshold) code = c;
        return code;
    endfunction

    // |P - f N| against half of the lowest bit's share of N, worse bench.
    // A die exactly between two codes leaves exactly half a step, so the
    // comparison allows for rounding.
    function automatic real residue_in_half_steps(input logic [4:0] code, input logic half);
        real worst;
        real residue;
        worst = 0.0;
        for (int b = 1; b <= 2; b++) begin
            residue = p_total[b] - model.factor(code, half) * n_total[b];
            if (residue < 0.0) residue = -residue;
            residue = residue / (0.5 * model.weight[0] * n_total[b]);
            if (residue > worst) worst = residue;
        end
        return worst;
    endfunction

    // Within reach while P/N lies no more than half a step outside the range
    // that TRIMH gives
    function automatic bit within_range();
        bit reachable;
        reachable = 1'b1;
        for (int b = 1; b <= 2; b++) begin
            if (p_total[b] < (model.factor(5'd0, 1'b1) - 0.5 * model.weight[0]) * n_total[b]) reachable = 1'b0;
            if (p_total[b] > (model.factor(5'd31, 1'b1) + 0.5 * model.weight[0]) * n_total[b]) reachable = 1'b0;
        end
        return reachable;
    endfunction

    // ------------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------------
    function automatic bit at_reset_values();
        return cal === 1'b1 && trim === 5'd16 && trimh === 1'b0 && cmpclk === 1'b0 && done === 1'b0 &&
               tap1 === 32'd0 && tap2 === 32'd0;
    endfunction

    // RST_N low at once, checked 1 ps later, then held over clock edges of
    // both kinds while BS keeps changing. The release follows the next
    // falling edge after these.
    task automatic take_reset(input string tag, input int clocks);
        int held;
        rst_n = 1'b0;
        #0.001;
        check({tag, ": every output at its reset value at once"}, at_reset_values());
        check($sformatf("%s: no unknown output in reset, %h", tag, {tap1, tap2, trim, trimh, cal, cmpclk, done}),
              (^{tap1, tap2, trim, trimh, cal, cmpclk, done}) !== 1'bx);
        held = 0;
        for (int k = 0; k < 2 * clocks; k++) begin
            @(clk);
            #1;
            bs = ~bs;
            if (at_reset_values()) held++;
        end
        if (clocks > 0)
            check($sformatf("%s: reset holds CAL high, TRIM 16, TRIMH, CMPCLK, DONE and taps low over %0d edges, %0d held",
                            tag, 2 * clocks, held), held == 2 * clocks);
    endtask

    // Fresh output as after power-up, with the die in use
    task automatic power_up(input string tag);
        if (rst_n !== 1'b0) begin
            @(posedge clk);
            #100;
        end
        rst_n = 1'b0;
        model.restart();
        take_reset(tag, 3);
        bs = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // One search from the release of RST_N
    // ------------------------------------------------------------------------
    // Samples 1 ns after each rising edge n (1 to WATCHED after release) and
    // 1 ns after the falling edge that follows it
    logic [4:0] trim_after   [1:WATCHED];
    logic       trimh_after  [1:WATCHED];
    logic       cal_after    [1:WATCHED];
    logic       cmpclk_after [1:WATCHED];
    logic       done_after   [1:WATCHED];
    logic [4:0] trim_mid     [1:WATCHED];
    logic       trimh_mid    [1:WATCHED];
    logic       cal_mid      [1:WATCHED];
    logic       cmpclk_mid   [1:WATCHED];
    logic       done_mid     [1:WATCHED];
    logic       cmp_mid      [1:WATCHED];

    // RST_N rises 1 ns after a falling edge, clear of both edges
    task automatic release_after_fall();
        @(negedge clk);
        #1 rst_n = 1'b1;
    endtask

    task automatic run_search(input string tag, output real code);
        int          expected;
        int          decision;
        bit          at_decision;
        int          bit_index;
        int          trimh_edge;
        int          done_edge;
        bit          ok;
        logic [4:0]  previous;
        logic [4:0]  want;
        real         after_half;

        check({tag, ": reset values before the release"}, at_reset_values());
        control_off_edge = 0;
        pulses = 0;
        release_after_fall();

        for (int n = 1; n <= WATCHED; n++) begin
            @(posedge clk);
            #1;
            trim_after[n]   = trim;
            trimh_after[n]  = trimh;
            cal_after[n]    = cal;
            cmpclk_after[n] = cmpclk;
            done_after[n]   = done;
            @(negedge clk);
            #1;
            trim_mid[n]   = trim;
            trimh_mid[n]  = trimh;
            cal_mid[n]    = cal;
            cmpclk_mid[n] = cmpclk;
            done_mid[n]   = done;
            cmp_mid[n]    = cmp;
        end

        check($sformatf("%s: TRIM, TRIMH, CAL, CMPCLK and DONE change only on rising edges, %0d changes off them",
                        tag, control_off_edge), control_off_edge == 0);

        // Settling slot, 16 clocks at TRIM 16 without CMPCLK
        ok = 1'b1;
        for (int n = 1; n <= 16; n++)
            if (trim_after[n] !== 5'd16 || trim_mid[n] !== 5'd16 || trimh_after[n] !== 1'b0 || trimh_mid[n] !== 1'b0 ||
                cal_after[n] !== 1'b1 || cal_mid[n] !== 1'b1 || cmpclk_after[n] !== 1'b0 || cmpclk_mid[n] !== 1'b0 ||
                done_after[n] !== 1'b0 || done_mid[n] !== 1'b0) ok = 1'b0;
        check({tag, ": settling slot holds TRIM 16 and CAL high for 16 clocks with no CMPCLK"}, ok);

        // CMPCLK one clock wide in the 16th clock of each decision slot
        check($sformatf("%s: five one-clock CMPCLK pulses, %0d seen", tag, pulses), pulses == 5);
        for (int k = 0; k < 5 && k < pulses; k++) begin
            check($sformatf("%s: CMPCLK pulse %0d from rising edge %0d to %0d, in the 16th clock of decision slot %0d",
                            tag, k, pulse_start_edge[k], pulse_end_edge[k], k + 1),
                  pulse_start_edge[k] == 31 + 16 * k && pulse_end_edge[k] == 32 + 16 * k);
            check($sformatf("%s: CMPCLK pulse %0d lasts %.3f ns, one clock", tag, k, pulse_width[k]),
                  pulse_width[k] == PERIOD);
        end

        // Decisions at the end of the five slots, on CMP as the pulse left it
        ok = 1'b1;
        for (int n = 2; n <= WATCHED; n++) begin
            at_decision = n >= 32 && n <= 96 && n % 16 == 0;
            if (!at_decision && (trim_after[n] !== trim_after[n - 1] || trimh_after[n] !== trimh_after[n - 1])) ok = 1'b0;
        end
        check({tag, ": TRIM and TRIMH change only at the five decisions"}, ok);
        for (int k = 0; k < 5; k++) begin
            decision  = 32 + 16 * k;
            bit_index = 4 - k;
            previous  = trim_after[decision - 1];
            want      = previous;
            want[bit_index] = cmp_mid[decision - 1];
            if (bit_index > 0) want[bit_index - 1] = 1'b1;
            check($sformatf({"%s: decision %0d at rising edge %0d takes CMP %b into TRIM %b ",
                             "to give %b and TRIMH %0d, seen %b and %b"},
                            tag, k + 1, decision, cmp_mid[decision - 1], previous, want, bit_index == 0,
                            trim_after[decision], trimh_after[decision]),
                  trim_after[decision] === want && trimh_after[decision] === (bit_index == 0));
        end

        trimh_edge = -1;
        done_edge  = -1;
        for (int n = WATCHED; n >= 1; n--) begin
            if (trimh_after[n] === 1'b1) trimh_edge = n;
            if (done_after[n] === 1'b1) done_edge = n;
        end
        check($sformatf("%s: TRIMH rises with the fifth decision, rising edge %0d", tag, trimh_edge), trimh_edge == 96);

        // Verify slot, 16 clocks with CAL high, the code steady and no CMPCLK
        ok = 1'b1;
        for (int n = 97; n <= 111; n++)
            if (trim_after[n] !== trim_after[96] || trim_mid[n] !== trim_after[96] || trimh_after[n] !== 1'b1 ||
                trimh_mid[n] !== 1'b1 || cal_after[n] !== 1'b1 || cal_mid[n] !== 1'b1 || cmpclk_after[n] !== 1'b0 ||
                cmpclk_mid[n] !== 1'b0 || done_after[n] !== 1'b0 || done_mid[n] !== 1'b0) ok = 1'b0;
        if (trim_mid[96] !== trim_after[96] || trimh_mid[96] !== 1'b1 || cmpclk_mid[96] !== 1'b0) ok = 1'b0;
        check({tag, ": verify slot holds CAL high, TRIM and TRIMH steady and no CMPCLK for 16 clocks"}, ok);

        ok = 1'b1;
        for (int n = 1; n < 112; n++) if (cal_after[n] !== 1'b1 || cal_mid[n] !== 1'b1) ok = 1'b0;
        check({tag, ": CAL high until DONE"}, ok);
        check($sformatf("%s: DONE after the 16-clock verify slot, rising edge %0d", tag, done_edge), done_edge == 112);
        check({tag, ": CAL falls with DONE"}, cal_after[112] === 1'b0 && done_after[112] === 1'b1);

        ok = 1'b1;
        for (int n = 112; n <= WATCHED; n++)
            if (done_after[n] !== 1'b1 || done_mid[n] !== 1'b1 || cal_after[n] !== 1'b0 || cal_mid[n] !== 1'b0 ||
                cmpclk_after[n] !== 1'b0 || cmpclk_mid[n] !== 1'b0 || trim_after[n] !== trim_after[96] ||
                trimh_after[n] !== 1'b1) ok = 1'b0;
        check($sformatf("%s: after DONE the code holds, CAL stays low and CMPCLK quiet for %0d clocks",
                        tag, WATCHED - 111), ok);

        // Code that the currents call for
        expected = expected_code();
        check($sformatf("%s: final code %0d, expected %0d", tag, trim, expected), trim === expected);
        after_half = residue_in_half_steps(trim, trimh);
        if (within_range())
            check($sformatf("%s: residue with TRIMH %.4f of half a step", tag, after_half), after_half <= 1.0 + 1e-9);
        code = trim + 0.5 * trimh;
    endtask

    // ------------------------------------------------------------------------
    // Searches from power-up
    // ------------------------------------------------------------------------
    task automatic search_from_power_up(input real imbalance, output real code);
        string tag;
        tag = $sformatf("imbalance %0.4f", imbalance);
        program_die(imbalance);
        power_up(tag);
        run_search(tag, code);
    endtask

    // ------------------------------------------------------------------------
    // Reset taken with the output at full scale
    // ------------------------------------------------------------------------
    // An imbalance of 0.3% is 2.4 mV at the first trial, while a full-scale
    // output leaves 7.4 mV of the wrong sign after the 15 clocks of a slot
    // and 50 uV after the 31 clocks that the settling slot adds up to. Only
    // the settling slot gets the first bit right.
    // RST_N stays low for 114 ns, up to the next falling edge.
    task automatic reset_at_full_scale(input real imbalance, input logic level);
        string tag;
        real   first;
        real   again;
        real   output_level;
        tag = $sformatf("imbalance %0.4f, reset at %s full scale", imbalance, level ? "positive" : "negative");
        program_die(imbalance);
        power_up(tag);
        run_search({tag, ", first search"}, first);

        bs = level;
        repeat (80) @(posedge clk);
        #137;
        model.advance(model.now());
        output_level = model.vdiff;
        check($sformatf("%s: output at %.4f V before the reset", tag, output_level),
              level ? output_level > 0.79 : output_level < -0.79);
        take_reset(tag, 0);
        run_search(tag, again);
        check($sformatf("%s: search after the reset ends on %.1f, as before it", tag, again), again == first);
    endtask

    // ------------------------------------------------------------------------
    // Reset taken during operation, off the clock edges
    // ------------------------------------------------------------------------
    task automatic reset_in_operation(input real imbalance);
        string tag;
        real   first;
        real   again;
        tag = $sformatf("imbalance %0.4f, reset in operation", imbalance);
        program_die(imbalance);
        power_up(tag);
        run_search({tag, ", first search"}, first);

        for (int k = 0; k < 64; k++) begin
            @(negedge clk);
            #1 bs = (k % 3) != 0;
        end
        @(negedge clk);
        #93;
        check($sformatf("%s: taps in use before the reset, %h %h", tag, tap1, tap2), tap1 !== 32'd0 && tap2 !== 32'd0);
        take_reset(tag, 3);
        run_search(tag, again);
        check($sformatf("%s: search after the reset ends on %.1f, as before it", tag, again), again == first);
    endtask

    // ------------------------------------------------------------------------
    // Reset taken during the search, with CMPCLK high
    // ------------------------------------------------------------------------
    task automatic reset_in_search(input real imbalance);
        string tag;
        real   code;
        tag = $sformatf("imbalance %0.4f, reset in the search", imbalance);
        program_die(imbalance);
        power_up(tag);
        release_after_fall();
        repeat (2) @(posedge cmpclk);
        #60;
        check({tag, ": CMPCLK high and the code moved before the reset"}, cmpclk === 1'b1 && trim !== 5'd16);
        take_reset(tag, 2);
        run_search(tag, code);
    endtask

    // ------------------------------------------------------------------------
    // Tap timing
    // ------------------------------------------------------------------------
    task automatic wait_until(input realtime t);
        if (t > $realtime) #(t - $realtime);
    endtask

    // BS changes 1 ns after a falling edge, or 20 ns before the rising edge
    // every third cycle, and every fourth cycle carries a pulse of the other
    // level while CLK is high, which no edge may take into the FIR.
    logic [31:0] pattern = 32'hC5A3_0F96;

    task automatic run_taps();
        realtime     fall;
        realtime     rise;
        logic [31:0] fir_before;
        logic [31:0] fir_after;
        logic [31:0] tap1_before;
        logic [31:0] tap2_before;
        logic [31:0] tap2_after;
        logic        bit_in;
        int          tap1_moved;
        int          tap2_moved;

        @(posedge clk);
        #100;
        tap1_off_edge = 0;
        tap2_off_edge = 0;
        tap1_changes  = 0;
        tap2_changes  = 0;
        tap1_moved    = 0;
        tap2_moved    = 0;
        @(negedge clk);
        for (int cycle = 0; cycle < 64; cycle++) begin
            fall   = last_fall;
            rise   = fall + PERIOD / 2;
            bit_in = pattern[cycle % 32];
            wait_until(cycle % 3 == 2 ? rise - 20.0 : fall + 1.0);
            bs = bit_in;

            // Rising edge
            wait_until(rise - 1.0);
            if (cycle > 0)
                check($sformatf("cycle %0d: TAP2 steady while CLK is low", cycle), tap2 === tap2_after);
            fir_before  = fir_reference;
            tap1_before = tap1;
            tap2_before = tap2;
            wait_until(rise + 1.0);
            fir_after  = logic_core.fir;
            tap2_after = tap2;
            check($sformatf("cycle %0d: FIR shifts BS into bit 0", cycle), fir_after[0] === bit_in);
            check($sformatf("cycle %0d: FIR shifts by one place on the rising edge", cycle),
                  fir_after === {fir_before[30:0], bit_in} && fir_after === fir_reference);
            check($sformatf("cycle %0d: TAP2 takes the FIR on the rising edge", cycle), tap2 === fir_before);
            check($sformatf("cycle %0d: TAP2 equals TAP1 one half period later", cycle), tap2 === tap1_before);
            check($sformatf("cycle %0d: TAP1 steady across the rising edge", cycle), tap1 === tap1_before);
            if (tap2 !== tap2_before) tap2_moved++;

            // High half
            if (cycle % 4 == 1) begin
                wait_until(rise + 100.0);
                bs = ~bit_in;
                wait_until(rise + 200.0);
                bs = bit_in;
            end
            wait_until(rise + PERIOD / 2 - 1.0);
            check($sformatf("cycle %0d: TAP1 steady while CLK is high", cycle), tap1 === tap1_before);
            check($sformatf("cycle %0d: FIR steady while CLK is high", cycle), logic_core.fir === fir_after);

            // Falling edge
            wait_until(rise + PERIOD / 2 + 1.0);
            check($sformatf("cycle %0d: TAP1 takes the FIR on the falling edge", cycle), tap1 === fir_after);
            check($sformatf("cycle %0d: TAP2 steady across the falling edge", cycle), tap2 === tap2_after);
            check($sformatf("cycle %0d: FIR steady across the falling edge", cycle), logic_core.fir === fir_after);
            if (tap1 !== tap1_before) tap1_moved++;
        end
        check($sformatf("taps: TAP1 changes only on falling edges, %0d of %0d off them", tap1_off_edge, tap1_changes),
              tap1_off_edge == 0 && tap1_changes > 0);
        check($sformatf("taps: TAP2 changes only on rising edges, %0d of %0d off them", tap2_off_edge, tap2_changes),
              tap2_off_edge == 0 && tap2_changes > 0);
        check($sformatf("taps: the pattern moved TAP1 %0d and TAP2 %0d times in 64 cycles", tap1_moved, tap2_moved),
              tap1_moved >= 48 && tap2_moved >= 48);
    endtask

    // ------------------------------------------------------------------------
    // Output level against density
    // ------------------------------------------------------------------------
    // Density in eighths as the carry of a first-order accumulator, so that
    // the FIR holds the same count of ones at every clock. The mean over 32
    // clocks follows 32 clocks of filling and 48 of the amplifier pole.
    // Within 2 mV, since a residue of half a step moves full scale by 1 mV.
    task automatic run_level(input int eighths);
        int  accumulator;
        real start;
        real ideal;
        real level;
        string tag;
        tag = $sformatf("density %0d/8", eighths);
        accumulator = 0;
        for (int k = 0; k < 112; k++) begin
            @(negedge clk);
            accumulator += eighths;
            #1 bs = accumulator >= 8;
            if (accumulator >= 8) accumulator -= 8;
            @(posedge clk);
            if (k == 79) begin
                model.advance(model.now());
                start = model.vdiff_integral;
            end
        end
        model.advance(model.now());
        level = (model.vdiff_integral - start) / (32 * PERIOD * 1e-9);
        ideal = (2.0 * eighths / 8.0 - 1.0) * 0.8;
        check($sformatf("%s: level %.5f V, ideal %.5f V, within 2 mV", tag, level, ideal),
              level - ideal < 2e-3 && ideal - level < 2e-3);
        if (eighths != 4)
            check($sformatf("%s: level %.5f V has the sign of %0d/8 - 1/2", tag, level, eighths),
                  (level > 0.0) == (eighths > 4));
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    real   imbalances [0:8] = '{0.0, 0.013, -0.031, 0.0061, 0.079, -0.085, 0.09, -0.078, 0.077};
    int    densities  [0:4] = '{0, 1, 4, 7, 8};
    string params_path;
    real   code;

    initial begin
        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "logic bench: +params=FILE is missing");
        model.noise_on = 1'b0;
        model.load(params_path);
        model.restart();
        #1100;

        // Imbalances of the ideal-comparator search, then the ends of the
        // range within reach, and one whose truncated code leaves more than
        // half a step
        foreach (imbalances[i]) search_from_power_up(imbalances[i], code);

        search_from_power_up(0.0235, code);
        check($sformatf("imbalance 0.0235: truncated code leaves %.4f of half a step, more than one",
                        residue_in_half_steps(trim, 1'b0)), residue_in_half_steps(trim, 1'b0) > 1.0);

        reset_at_full_scale(0.003, 1'b0);
        reset_at_full_scale(-0.003, 1'b1);
        reset_in_operation(0.0061);
        reset_in_search(-0.031);

        run_taps();
        foreach (densities[i]) run_level(densities[i]);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
