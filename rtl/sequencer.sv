`timescale 1ns/1ns

module sequencer #(
    // With 11 clocks the reset opens at most 1.5 us after en, 0.4 us after the slowest
    // wake that the wake deck gave (1.09 us from en at the slow corner, low range).
    parameter int WAKE_CLOCKS = 11,
    parameter int RESET_CLOCKS = 16,
    parameter int HOLD_CLOCKS = 4,
    parameter int SAMPLE_CLOCKS = 3
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic gate,
    input  logic range_hi,
    output logic rst,
    output logic s3,
    output logic hi,
    output logic s2,
    output logic pd,
    output logic sample,
    output logic hold
);

    localparam int LONGEST = WAKE_CLOCKS > HOLD_CLOCKS ? WAKE_CLOCKS : HOLD_CLOCKS;
    localparam int TIMER_TOP = LONGEST > SAMPLE_CLOCKS + 1 ? LONGEST : SAMPLE_CLOCKS + 1;
    localparam int TIMER_BITS = $clog2(TIMER_TOP > 3 ? TIMER_TOP : 3);
    localparam int SETTLE_BITS = $clog2(RESET_CLOCKS > 2 ? RESET_CLOCKS : 2);
    localparam int TAKE_RANGE = WAKE_CLOCKS - 2;

    typedef enum logic [2:0] {SLEEP, WAKE, RESET, INTEGRATE, HOLD} state_t;

    state_t state;
    logic [TIMER_BITS-1:0] timer;
    logic [SETTLE_BITS-1:0] settle;
    logic reset_meta, reset_n;
    logic en_meta, en_sync;
    logic gate_meta, gate_sync;
    logic range_meta, range_sync;
    logic clock_request, gated_clk;
    logic want_hi;

    // clock gate
    // The clock also runs while the synchronised reset is low, because the
    // reset synchroniser sits behind the gate and needs edges to release.
    assign clock_request = en_sync || state != SLEEP || !reset_n;

    clock_gate gate_cell (.clk(clk), .enable(clock_request), .gated_clk(gated_clk));

    // reset synchroniser
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n)
            {reset_n, reset_meta} <= 2'b00;
        else
            {reset_n, reset_meta} <= {reset_meta, 1'b1};

    // en synchroniser, free-running clock
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            {en_sync, en_meta} <= 2'b00;
        else
            {en_sync, en_meta} <= {en_meta, en};

    // gate and range synchronisers
    // range_hi is synchronised as well, since it may move at any time and
    // drives the range switches.
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) begin
            {gate_sync, gate_meta} <= 2'b00;
            {range_sync, range_meta} <= 2'b00;
        end else begin
            {gate_sync, gate_meta} <= {gate_meta, gate};
            {range_sync, range_meta} <= {range_meta, range_hi};
        end

    assign want_hi = en_sync && range_sync;

    // state machine
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) begin
            state <= SLEEP;
            timer <= '0;
            settle <= '0;
            pd <= 1'b1;
            rst <= 1'b1;
            s3 <= 1'b0;
            hi <= 1'b0;
            s2 <= 1'b1;
            sample <= 1'b0;
            hold <= 1'b0;
        end else begin
            if (rst && settle != 0)
                settle <= settle - 1'b1;

            case (state)
                // the capacitors are clamped in SLEEP, so the WAKE count alone holds the reset
                SLEEP:
                    if (en_sync) begin
                        state <= WAKE;
                        pd <= 1'b0;
                        timer <= TIMER_BITS'(WAKE_CLOCKS - 1);
                        settle <= '0;
                    end

                // range taken once, early in WAKE
                // The range synchroniser stands still in SLEEP, so its output is first
                // fresh two clocks after the SLEEP exit, where it shows range_hi as it
                // was at that exit. A later change waits for RESET and its full count.
                WAKE:
                    // RESET returns the range to low before SLEEP. The full reset count is
                    // loaded too, so that en coming back at once cannot cut the wake short.
                    if (!en_sync) begin
                        state <= RESET;
                        settle <= SETTLE_BITS'(RESET_CLOCKS - 1);
                    end else begin
                        if (timer == TAKE_RANGE && want_hi)
                            s2 <= 1'b0;
                        if (timer == TAKE_RANGE - 1 && !s2)
                            hi <= 1'b1;
                        if (timer == 0)
                            state <= RESET;
                        else
                            timer <= timer - 1'b1;
                    end

                // range change restarts the reset time
                RESET:
                    if (hi != want_hi || s2 == want_hi) begin
                        if (hi && !want_hi)
                            hi <= 1'b0;
                        else if (s2 && want_hi)
                            s2 <= 1'b0;
                        else if (want_hi)
                            hi <= 1'b1;
                        else
                            s2 <= 1'b1;
                        settle <= SETTLE_BITS'(RESET_CLOCKS - 1);
                    end else if (!en_sync) begin
                        state <= SLEEP;
                        pd <= 1'b1;
                    end else if (gate_sync && settle == 0) begin
                        state <= INTEGRATE;
                        rst <= 1'b0;
                        timer <= TIMER_BITS'(SAMPLE_CLOCKS + 1);
                    end

                // s3 closes, then sample strobes
                // A gate that falls during this entry is served only after the
                // strobe, so that every window has its first read. The strobe is
                // three clocks long because the kick of the adc switch on vout
                // takes 200 to 300 ns to settle within 20 uV at the slow corner.
                INTEGRATE: begin
                    if (timer == SAMPLE_CLOCKS + 1)
                        s3 <= 1'b1;
                    sample <= timer != 0 && timer <= SAMPLE_CLOCKS;
                    if (timer != 0)
                        timer <= timer - 1'b1;
                    else if (!gate_sync || !en_sync) begin
                        state <= HOLD;
                        hold <= 1'b1;
                        timer <= TIMER_BITS'(HOLD_CLOCKS - 1);
                    end
                end

                // hold, then s3 opens, then the reset closes
                // s3 opens a clock after hold falls, so that its kick misses the read.
                HOLD:
                    if (hold) begin
                        if (timer == 0)
                            hold <= 1'b0;
                        else
                            timer <= timer - 1'b1;
                    end else if (s3)
                        s3 <= 1'b0;
                    else begin
                        state <= RESET;
                        rst <= 1'b1;
                        settle <= SETTLE_BITS'(RESET_CLOCKS - 1);
                    end

                // unused codes leave through the HOLD exit
                default: begin
                    state <= HOLD;
                    sample <= 1'b0;
                    hold <= 1'b0;
                    s3 <= 1'b0;
                end
            endcase
        end

endmodule
