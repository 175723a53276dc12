// ----------------------------------------------------------------------------
// search_tb.sv  search sequence and tap timing of esstilt_logic
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module search_tb;

    localparam real PERIOD = 500.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        bs = 1'b0;
    logic        cmp = 1'b0;
    logic [31:0] tap1;
    logic [31:0] tap2;
    logic [4:0]  trim;
    logic        trimh;
    logic        cal;
    logic        cmpclk;
    logic        done;

    integer passed = 0;
    integer failed = 0;

    esstilt_logic dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Comparator answering from a programmed imbalance
    // ------------------------------------------------------------------------
    // P current is 1 + imbalance, N current is 0.92 + 0.005 x TRIM, plus a half
    // step with TRIMH. The decision is taken on the rising edge of CMPCLK and
    // held, as the SR latch holds it.
    real imbalance = 0.0;

    function automatic real n_current(input logic [4:0] code, input logic half);
        return 0.92 + 0.005 * code + (half ? 0.0025 : 0.0);
    endfunction

    always @(posedge cmpclk) cmp <= (1.0 + imbalance) > n_current(trim, trimh);

    task automatic check(input string name, input logic ok);
        if (ok) passed = passed + 1;
        else begin
            failed = failed + 1;
            $display("FAIL %s", name);
        end
    endtask

    // ------------------------------------------------------------------------
    // One search from reset
    // ------------------------------------------------------------------------
    integer clocks;
    integer pulses;
    integer pulse_clock [0:4];
    integer trimh_clock;
    integer done_clock;
    integer expected;

    task automatic run_search(input real value);
        string tag;
        imbalance = value;
        tag = $sformatf("imbalance %0.4f", value);

        @(negedge clk);
        rst_n = 1'b0;
        #(PERIOD * 3);
        check({tag, ": reset holds CAL, TRIM 16, TRIMH and CMPCLK low"},
              cal === 1'b1 && trim === 5'd16 && trimh === 1'b0 && cmpclk === 1'b0 && done === 1'b0);
        check($sformatf("%s: no unknown output in reset, %b", tag, {tap1, tap2, trim, trimh, cal, cmpclk, done}),
              (^{tap1, tap2, trim, trimh, cal, cmpclk, done}) !== 1'bx);

        @(negedge clk);
        rst_n = 1'b1;
        clocks = 0;
        pulses = 0;
        trimh_clock = -1;
        done_clock = -1;
        while (done_clock < 0 && clocks < 200) begin
            @(posedge clk);
            #1;
            clocks = clocks + 1;
            if (cmpclk === 1'b1) begin
                if (pulses < 5) pulse_clock[pulses] = clocks;
                pulses = pulses + 1;
            end
            if (trimh === 1'b1 && trimh_clock < 0) trimh_clock = clocks;
            if (done === 1'b1) done_clock = clocks;
            if (done !== 1'b1 && cal !== 1'b1) check({tag, ": CAL high until DONE"}, 1'b0);
        end

        // Settling slot of 16 clocks, then one decision at the end of each slot
        check($sformatf("%s: five one-clock CMPCLK pulses, %0d seen", tag, pulses), pulses == 5);
        for (int k = 0; k < 5; k++)
            check($sformatf("%s: CMPCLK pulse %0d at clock %0d, in the last clock of slot %0d",
                            tag, k, pulse_clock[k], k + 2), pulse_clock[k] == 31 + 16 * k);
        check({tag, ": TRIMH rises with the fifth decision"}, trimh_clock == 96);
        check({tag, ": DONE after the 16-clock verify slot"}, done_clock == 112);
        check({tag, ": CAL falls with DONE"}, cal === 1'b0);

        // Truncating search: the largest code whose N current stays below P
        expected = 0;
        for (int code = 0; code < 32; code++)
            if (n_current(code, 1'b0) < 1.0 + imbalance) expected = code;
        check($sformatf("%s: final code %0d, expected %0d", tag, trim, expected), trim == expected);
    endtask

    // ------------------------------------------------------------------------
    // Tap timing
    // ------------------------------------------------------------------------
    logic [31:0] fir_after_rise;
    logic [31:0] pattern = 32'hC5A3_0F96;
    integer      index = 0;

    task automatic run_taps();
        logic [31:0] tap1_before;
        for (int cycle = 0; cycle < 48; cycle++) begin
            @(negedge clk);
            bs = pattern[index % 32];
            index = index + 1;
            @(posedge clk);
            #1;
            fir_after_rise = dut.fir;
            check($sformatf("cycle %0d: FIR shifts BS into bit 0", cycle), fir_after_rise[0] === bs);
            tap1_before = tap1;
            #(PERIOD / 2 - 2);
            check($sformatf("cycle %0d: TAP1 steady while CLK is high", cycle), tap1 === tap1_before);
            @(negedge clk);
            #1;
            check($sformatf("cycle %0d: TAP1 takes the FIR on the falling edge", cycle), tap1 === fir_after_rise);
            @(posedge clk);
            #1;
            check($sformatf("cycle %0d: TAP2 equals TAP1 one half period later", cycle), tap2 === fir_after_rise);
        end
    endtask

    initial begin
        run_search(0.0);
        run_search(0.013);
        run_search(-0.031);
        run_search(0.0061);
        run_search(0.079);
        run_search(-0.085);
        run_search(0.09);
        run_taps();
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "search_tb: %0d checks failed", failed);
        $finish;
    end

endmodule
