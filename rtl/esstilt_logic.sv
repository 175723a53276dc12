// ----------------------------------------------------------------------------
// esstilt_logic.sv  FIR tap register and start-up balance search
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module esstilt_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bs,
    input  logic        cmp,
    output logic [31:0] tap1,
    output logic [31:0] tap2,
    output logic [4:0]  trim,
    output logic        trimh,
    output logic        cal,
    output logic        cmpclk,
    output logic        done
);

    // ------------------------------------------------------------------------
    // Search steps, one 16-clock slot each
    // ------------------------------------------------------------------------
    localparam logic [2:0] STEP_SETTLE = 3'd0;
    localparam logic [2:0] STEP_BIT4   = 3'd1;
    localparam logic [2:0] STEP_BIT0   = 3'd5;
    localparam logic [2:0] STEP_VERIFY = 3'd6;
    localparam logic [2:0] STEP_DONE   = 3'd7;

    logic [31:0] fir;
    logic [2:0]  step;
    logic [3:0]  count;
    logic [2:0]  bit_index;
    logic        trial;

    // FIR register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) fir <= '0;
        else        fir <= {fir[30:0], bs};
    end

    // Bench 2 taps, rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) tap2 <= '0;
        else        tap2 <= fir;
    end

    // Bench 1 taps, falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) tap1 <= '0;
        else        tap1 <= fir;
    end

    // ------------------------------------------------------------------------
    // Successive approximation, MSB first
    // ------------------------------------------------------------------------
    assign trial     = (step >= STEP_BIT4) && (step <= STEP_BIT0);
    assign bit_index = STEP_BIT0 - step;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step   <= STEP_SETTLE;
            count  <= '0;
            trim   <= 5'b10000;
            trimh  <= 1'b0;
            cal    <= 1'b1;
            cmpclk <= 1'b0;
            done   <= 1'b0;
        end else if (step != STEP_DONE) begin
            count  <= count + 4'd1;
            cmpclk <= trial && (count == 4'd14);

            if (count == 4'd15) begin
                step <= step + 3'd1;

                // Keep the bit while P leads, since N must then grow
                if (trial) begin
                    if (!cmp) trim[bit_index] <= 1'b0;
                    if (bit_index != 3'd0) trim[bit_index - 3'd1] <= 1'b1;
                    else                   trimh <= 1'b1;
                end

                if (step == STEP_VERIFY) begin
                    cal  <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
