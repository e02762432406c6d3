`timescale 1ns/1ns

// d_cosim advances Icarus in steps of the time precision. With 1 ps, a step that
// ngspice rejected just after a clock edge was reported as time reversal, which voids the run.

// d_cosim starts every output at 0 before the first clock edge, so the
// outputs whose reset value is 1 leave inverted and the deck inverts them back.
module sequencer_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic gate,
    input  logic range_hi,
    output logic rst_b,
    output logic s3,
    output logic hi,
    output logic s2_b,
    output logic pd_b,
    output logic sample,
    output logic hold
);

    logic rst, s2, pd;

    sequencer core (.*);

    assign rst_b = !rst;
    assign s2_b = !s2;
    assign pd_b = !pd;

endmodule
