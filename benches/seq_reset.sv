`timescale 1ns/1ps

module seq_reset;

    localparam realtime PERIOD = 100.0;
    localparam int SEED = 2917;
    localparam int TRIALS = 300;
    localparam int SHOWN = 20;

    // the first trial starts from power-up, with every input and every flop unknown
    logic clk = 1'b0;
    logic rst_n, en, gate, range_hi;
    logic rst, s3, hi, s2, pd, sample, hold;
    wire [6:0] outputs = {rst, s3, hi, s2, pd, sample, hold};
    string names[7] = '{"hold", "sample", "pd", "s2", "hi", "s3", "rst"};

    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // random levels and times
    int seed = SEED;

    function automatic int draw(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    function automatic realtime phase();
        return draw($rtoi(PERIOD * 1000.0)) / 1000.0;
    endfunction

    // sampling
    int trial = 0, samples = 0, unknowns = 0;
    bit watching = 1'b0;

    task automatic sample_outputs(input string where);
        for (int i = 0; i < 7; i++) begin
            samples++;
            if ($isunknown(outputs[i])) begin
                unknowns++;
                if (unknowns <= SHOWN)
                    $display("UNKNOWN %0.3f ns, trial %0d, %s: %s is %b", $realtime, trial, where, names[i], outputs[i]);
            end
        end
    endtask

    always @(negedge clk)
        if (watching)
            sample_outputs("mid-clock");

    always @(posedge clk)
        if (watching) begin
            #1;
            sample_outputs("after the rising edge");
        end

    always @(outputs)
        if (watching)
            sample_outputs("on a change");

    // inputs moving at random while a trial runs
    bit moving = 1'b0;

    always begin
        wait (moving);
        repeat (draw(12)) @(posedge clk);
        #(phase());
        if (moving)
            case (draw(8))
                0, 1: en = !en;
                2, 3, 4, 5: gate = !gate;
                default: range_hi = !range_hi;
            endcase
        #(1.0);
    end

    // where the assertion found the sequencer
    int asleep = 0, closed = 0, integrating = 0;

    initial begin
        for (trial = 0; trial < TRIALS; trial++) begin
            if (trial > 0) begin
                moving = 1'b1;
                repeat (draw(100)) @(posedge clk);
                moving = 1'b0;
            end

            // every third trial waits for a window, so the reset also finds the switches open
            if (trial % 3 == 2) begin
                @(posedge clk);
                #(phase());
                en = 1'b1;
                gate = 1'b1;
                for (int i = 0; i < 40 && rst !== 1'b0; i++)
                    @(posedge clk);
                repeat (draw(8)) @(posedge clk);
            end

            @(posedge clk);
            #(phase());
            en = draw(4) != 0;
            gate = draw(2);
            range_hi = draw(2);

            @(posedge clk);
            #(phase());
            if (pd === 1'b1)
                asleep++;
            else if (rst === 1'b1)
                closed++;
            else if (rst === 1'b0)
                integrating++;
            rst_n = 1'b0;
            watching = 1'b1;
            #0.01 sample_outputs("at the assertion");

            moving = 1'b1;
            repeat (1 + draw(4)) @(posedge clk);
            #(phase());
            rst_n = 1'b1;
            repeat (40 + draw(80)) @(posedge clk);
            moving = 1'b0;
            #1;
        end

        $display("rst_n fell in SLEEP %0d times, with the reset closed %0d times, in a window %0d times",
                 asleep, closed, integrating);
        $display("seq_reset: %0d trials, %0d samples, %0d unknowns", trial, samples, unknowns);
        $finish(0);
    end

endmodule
