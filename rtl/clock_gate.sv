`timescale 1ns/1ns

// latch and AND for simulation; the flow puts the kit's sg13g2_lgcp_1 in its place
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic open;

    always_latch
        if (!clk)
            open = enable;

    assign gated_clk = clk & open;

endmodule
