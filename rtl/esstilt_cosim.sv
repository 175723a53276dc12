// ----------------------------------------------------------------------------
// esstilt_cosim.sv  port wrapper of the logic for d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// ngspice's Icarus shim hangs on a port wider than 32 bits, so the outputs
// leave in three vectors of at most 32 bits, in declaration order.
module esstilt_cosim (
    input  wire [3:0]  din,
    output wire [31:0] tap1,
    output wire [31:0] tap2,
    output wire [8:0]  ctl
);

    logic [4:0] trim;
    logic       trimh;
    logic       cal;
    logic       cmpclk;
    logic       done;

    esstilt_logic logic_core (
        .clk    (din[3]),
        .rst_n  (din[2]),
        .bs     (din[1]),
        .cmp    (din[0]),
        .tap1   (tap1),
        .tap2   (tap2),
        .trim   (trim),
        .trimh  (trimh),
        .cal    (cal),
        .cmpclk (cmpclk),
        .done   (done)
    );

    assign ctl = {trim, trimh, cal, cmpclk, done};

endmodule
