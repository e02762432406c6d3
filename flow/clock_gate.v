// the kit's integrated clock gate in place of the latch and AND that simulation reads
module clock_gate (
    input  clk,
    input  enable,
    output gated_clk
);

    sg13g2_lgcp_1 lgcp (.CLK(clk), .GATE(enable), .GCLK(gated_clk));

endmodule
