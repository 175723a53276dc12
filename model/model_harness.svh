// ----------------------------------------------------------------------------
// model_harness.svh  logic and model wired for the model programs
// ----------------------------------------------------------------------------
    localparam real PERIOD     = 500.0;
    localparam real FIRST_RISE = 250.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        bs = 1'b0;
    logic        cmp;
    logic [31:0] tap1;
    logic [31:0] tap2;
    logic [4:0]  trim;
    logic        trimh;
    logic        cal;
    logic        cmpclk;
    logic        done;

    esstilt_logic logic_core (.*);

    esstilt_model model (
        .clk    (clk),
        .tap1   (tap1),
        .tap2   (tap2),
        .trim   (trim),
        .trimh  (trimh),
        .cal    (cal),
        .cmpclk (cmpclk),
        .cmp    (cmp)
    );

    initial begin
        #(FIRST_RISE) clk = 1'b1;
        forever #(PERIOD / 2) clk = ~clk;
    end
