* ----------------------------------------------------------------------------
* harness_supply.sp  supply, reference and pin resistors of the inputs
* ----------------------------------------------------------------------------
* The including deck supplies the sources of CLK, BS and RST_N at CLKS, BSS and
* RSTS.

* ----------------------------------------------------------------------------
* Supply, reference and clock
* ----------------------------------------------------------------------------
VDD    VDD   0     pwl(0 0 10u {vdd})
VSS    VSS   0     0
VREFS  VREFS 0     0.5
RREF   VREFS VREF  1k
RCLK   CLKS  CLK   1k
RRST   RSTS  RST_N 1k
RBS    BSS   BS    1k
