`timescale 1ns/1ps

module seq_bench;

    localparam realtime PERIOD = 100.0;
    localparam realtime WAKE_LIMIT = 2000.0;
    localparam int WAKE_CLOCKS = 11;
    localparam int RESET_CLOCKS = 16;
    localparam int HOLD_CLOCKS = 4;
    localparam int SAMPLE_CLOCKS = 3;

    localparam int SEED = 1731;
    localparam int CHANGES = 6000;
    localparam int COVERAGE_MIN = 25;
    localparam int CLOCK_LIMIT = 300000;
    localparam int SHOWN = 20;

    // Inputs move at least GUARD away from a rising edge of clk, so each change is
    // taken at a known edge. A change inside a real flop's aperture may be taken a
    // clock later, which zero-delay simulation cannot show, so the bench keeps out of it.
    localparam realtime GUARD = 0.5;

    localparam int P_RST = 0, P_S3 = 1, P_HI = 2, P_S2 = 3, P_PD = 4, P_SAMPLE = 5, P_HOLD = 6;
    localparam logic [6:0] SLEEP_OUTPUTS = 7'b1001100;

    logic clk = 1'b0;
    logic rst_n = 1'b1, en = 1'b0, gate = 1'b0, range_hi = 1'b0;
    logic rst, s3, hi, s2, pd, sample, hold;
    wire [6:0] outputs = {rst, s3, hi, s2, pd, sample, hold};

    // the design's own counts, checked against the bench's below
    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // results
    int checks = 0, failures = 0, changes = 0;
    string case_name = "power-up";

    task automatic fail(input string name, input string detail);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL %0.1f ns, %s: %s: %s", $realtime, case_name, name, detail);
    endtask

    task automatic check(input string name, input bit ok, input string detail);
        checks++;
        if (!ok)
            fail(name, detail);
    endtask

    task automatic finish_run();
        $display("seq_bench: %0d checks, %0d random changes, %0d failures", checks, changes, failures);
        $finish(0);
    endtask

    // input changes away from the sampling edge
    realtime last_rise = 0.0;

    always @(posedge clk) last_rise = $realtime;

    always @(en or gate or range_hi or rst_n)
        if ($realtime > 0.0) begin
            checks++;
            if ($realtime - last_rise < GUARD || $realtime - last_rise > PERIOD - GUARD)
                fail("inputs move away from the clock edge",
                     $sformatf("an input moved %0.3f ns after a rising edge", $realtime - last_rise));
        end

    // reference model
    typedef enum {SLEEP, WAKE, RESET, INTEGRATE, HOLD} state_t;

    // coverage of the random sequence
    typedef enum {WOKEN, WAKE_ENDED, WAKE_CUT, RANGE_IN_WAKE, RANGE_IN_RESET, SLEPT, OPENED, GATE_PENDING,
                  ENDED_BY_GATE, ENDED_BY_EN, HOLD_ENDED} mark_t;
    localparam int MARKS = 11;

    // clocks in the state, and clocks since the reset count last restarted
    state_t model_state = SLEEP;
    int age = 0;
    int quiet = RESET_CLOCKS;
    int release_edges = 2;
    bit pending = 1'b0;
    logic [1:0] en_taken, gate_taken, range_taken;
    logic model_rst, model_s3, model_hi, model_s2, model_pd, model_sample, model_hold;
    logic model_clock;
    int marks [MARKS];

    task automatic mark(input mark_t which);
        marks[which]++;
    endtask

    task automatic model_reset();
        model_state = SLEEP;
        age = 0;
        quiet = RESET_CLOCKS;
        en_taken = 2'b00;
        gate_taken = 2'b00;
        range_taken = 2'b00;
        {model_rst, model_s3, model_hi, model_s2, model_pd, model_sample, model_hold} = SLEEP_OUTPUTS;
    endtask

    task automatic enter(input state_t next);
        model_state = next;
        age = 0;
        pending = 1'b0;
    endtask

    // One rising edge of clk, with each input taken two edges late through its synchroniser.
    // The design's gate and range synchronisers stand still in SLEEP, but their outputs are
    // first used two clocks after the SLEEP exit, where they agree with these free-running ones.
    task automatic model_step();
        logic awake, gated, high, settled;

        awake = en_taken[1];
        gated = gate_taken[1];
        high = awake && range_taken[1];
        en_taken = {en_taken[0], en};
        gate_taken = {gate_taken[0], gate};
        range_taken = {range_taken[0], range_hi};

        model_clock = model_state != SLEEP || awake;
        if (quiet < RESET_CLOCKS)
            quiet++;
        age++;

        case (model_state)
            // clamped in SLEEP, so the WAKE count alone holds the reset
            SLEEP:
                if (awake) begin
                    mark(WOKEN);
                    enter(WAKE);
                    model_pd = 1'b0;
                    quiet = RESET_CLOCKS;
                end

            // the range is the one at the SLEEP exit, which reaches the logic two clocks later
            WAKE:
                if (!awake) begin
                    mark(WAKE_CUT);
                    enter(RESET);
                    quiet = 0;
                end else begin
                    if (age == 2 && high) begin
                        mark(RANGE_IN_WAKE);
                        model_s2 = 1'b0;
                    end
                    if (age == 3 && !model_s2)
                        model_hi = 1'b1;
                    if (age == WAKE_CLOCKS) begin
                        mark(WAKE_ENDED);
                        enter(RESET);
                    end
                end

            // one switch of the range a clock, opening before closing, each restarting the count
            RESET: begin
                settled = high ? model_hi && !model_s2 : !model_hi && model_s2;
                if (!settled) begin
                    mark(RANGE_IN_RESET);
                    if (high && model_s2)
                        model_s2 = 1'b0;
                    else if (high)
                        model_hi = 1'b1;
                    else if (model_hi)
                        model_hi = 1'b0;
                    else
                        model_s2 = 1'b1;
                    quiet = 0;
                end else if (!awake) begin
                    mark(SLEPT);
                    enter(SLEEP);
                    model_pd = 1'b1;
                end else if (gated && quiet >= RESET_CLOCKS) begin
                    mark(OPENED);
                    if (pending)
                        mark(GATE_PENDING);
                    enter(INTEGRATE);
                    model_rst = 1'b0;
                end
                if (model_state == RESET && gated && awake)
                    pending = 1'b1;
            end

            INTEGRATE: begin
                if (age == 1)
                    model_s3 = 1'b1;
                model_sample = age >= 2 && age < 2 + SAMPLE_CLOCKS;
                if (age >= 2 + SAMPLE_CLOCKS && !(gated && awake)) begin
                    if (gated)
                        mark(ENDED_BY_EN);
                    else
                        mark(ENDED_BY_GATE);
                    enter(HOLD);
                    model_hold = 1'b1;
                end
            end

            HOLD: begin
                if (age == HOLD_CLOCKS)
                    model_hold = 1'b0;
                if (age == HOLD_CLOCKS + 1)
                    model_s3 = 1'b0;
                if (age == HOLD_CLOCKS + 2) begin
                    mark(HOLD_ENDED);
                    enter(RESET);
                    model_rst = 1'b1;
                    quiet = 0;
                end
            end
        endcase
    endtask

    // The reset synchroniser holds the logic for two rising edges after rst_n
    // rises, and the clock runs through them.
    bit reset_fell = 1'b0;

    always @(negedge rst_n) begin
        model_reset();
        release_edges = 2;
        reset_fell = 1'b1;
    end

    always @(posedge clk)
        if (!rst_n) begin
            model_reset();
            release_edges = 2;
            model_clock = 1'b1;
        end else if (release_edges != 0) begin
            release_edges--;
            model_clock = 1'b1;
        end else
            model_step();

    // comparison and invariants, mid-clock on every clock
    bit comparing = 1'b0;
    bit gated_edge = 1'b0;
    logic [6:0] last;

    always @(posedge dut.gated_clk) gated_edge = 1'b1;

    task automatic compare(input string name, input logic actual, input logic expected);
        checks++;
        if (actual !== expected)
            fail(name, $sformatf("%b, model %b (model in %s, clock %0d)", actual, expected, model_state.name(), age));
    endtask

    task automatic invariant(input string name, input bit ok);
        checks++;
        if (!ok)
            fail(name, $sformatf("outputs %b", outputs));
    endtask

    always @(negedge clk)
        if (comparing) begin
            compare("rst", rst, model_rst);
            compare("s3", s3, model_s3);
            compare("hi", hi, model_hi);
            compare("s2", s2, model_s2);
            compare("pd", pd, model_pd);
            compare("sample", sample, model_sample);
            compare("hold", hold, model_hold);
            compare("gated clock edge", gated_edge, model_clock);

            invariant("s3 open while the reset is closed", !(s3 && rst));
            invariant("s2 open while hi is closed", !(hi && s2));
            invariant("sample and hold only in a window", !(sample || hold) || (s3 && !rst));
            invariant("sample and hold apart", !(sample && hold));
            invariant("power-down with the reset closed in the low range",
                      !pd || (rst && !s3 && !hi && s2 && !sample && !hold));

            // an asynchronous reset moves every switch at once, so its clock is left out here
            if (!reset_fell && !$isunknown(last)) begin
                invariant("s3 and rst break before make", !(s3 != last[5] && rst != last[6]));
                invariant("hi and s2 break before make", !(hi != last[4] && s2 != last[3]));
                invariant("pd moves with the reset closed", pd == last[2] || (rst && last[6]));
                invariant("range moves with the reset closed", (hi == last[4] && s2 == last[3]) || (rst && last[6]));
            end

            last = outputs;
            gated_edge = 1'b0;
            reset_fell = 1'b0;
        end else
            gated_edge = 1'b0;

    // edge times
    realtime t_en_rise;
    realtime t_rst_rise, t_rst_fall, t_s3_rise, t_s3_fall, t_hi_rise, t_hi_fall, t_s2_rise, t_s2_fall;
    realtime t_pd_rise, t_pd_fall, t_sample_rise, t_sample_fall, t_hold_rise, t_hold_fall;
    int rst_falls = 0, gated_edges = 0;

    always @(posedge en) t_en_rise = $realtime;
    always @(posedge rst) t_rst_rise = $realtime;
    always @(negedge rst) begin t_rst_fall = $realtime; rst_falls++; end
    always @(posedge s3) t_s3_rise = $realtime;
    always @(negedge s3) t_s3_fall = $realtime;
    always @(posedge hi) t_hi_rise = $realtime;
    always @(negedge hi) t_hi_fall = $realtime;
    always @(posedge s2) t_s2_rise = $realtime;
    always @(negedge s2) t_s2_fall = $realtime;
    always @(posedge pd) t_pd_rise = $realtime;
    always @(negedge pd) t_pd_fall = $realtime;
    always @(posedge sample) t_sample_rise = $realtime;
    always @(negedge sample) t_sample_fall = $realtime;
    always @(posedge hold) t_hold_rise = $realtime;
    always @(negedge hold) t_hold_fall = $realtime;
    always @(posedge dut.gated_clk) gated_edges++;

    // stimulus and waiting
    function automatic logic probe(input int which);
        return outputs[6 - which];
    endfunction

    function automatic int clocks(input realtime span);
        return $rtoi(span / PERIOD + 0.5);
    endfunction

    task automatic into_clock(input realtime offset);
        @(posedge clk);
        #(offset);
    endtask

    // waits at most limit clocks for an output to reach a level, sampled mid-clock
    task automatic await(input int which, input logic level, input int limit, output bit seen);
        seen = 1'b0;
        for (int i = 0; i < limit && !seen; i++) begin
            @(negedge clk);
            seen = probe(which) === level;
        end
    endtask

    task automatic expect_output(input string name, input int which, input logic level, input int limit);
        bit seen;
        await(which, level, limit, seen);
        check(name, seen, $sformatf("not seen within %0d clocks", limit));
    endtask

    // waits for the clock in which the model is in a state for a number of clocks, and returns GUARD into it
    task automatic reach(input state_t state, input int clocks, input int limit);
        bit seen = 1'b0;
        for (int i = 0; i < limit && !seen; i++) begin
            @(posedge clk);
            #(GUARD);
            seen = model_state == state && age == clocks;
        end
        check($sformatf("bench reaches clock %0d of %s", clocks, state.name()), seen,
              $sformatf("model in %s, clock %0d", model_state.name(), age));
    endtask

    // called in the clock where rst fell
    task automatic check_entry();
        repeat (SAMPLE_CLOCKS + 3) @(negedge clk);
        check("s3 closes one clock after rst opens", t_s3_rise - t_rst_fall == PERIOD,
              $sformatf("rst fell at %0.1f ns, s3 rose at %0.1f ns", t_rst_fall, t_s3_rise));
        check("sample rises one clock after s3", t_sample_rise - t_s3_rise == PERIOD,
              $sformatf("s3 rose at %0.1f ns, sample rose at %0.1f ns", t_s3_rise, t_sample_rise));
        check("sample lasts SAMPLE_CLOCKS", t_sample_fall - t_sample_rise == SAMPLE_CLOCKS * PERIOD,
              $sformatf("%0.1f ns", t_sample_fall - t_sample_rise));
    endtask

    task automatic check_hold();
        check("hold lasts HOLD_CLOCKS", t_hold_fall - t_hold_rise == HOLD_CLOCKS * PERIOD,
              $sformatf("%0d clocks", clocks(t_hold_fall - t_hold_rise)));
        check("s3 opens one clock after hold ends", t_s3_fall - t_hold_fall == PERIOD,
              $sformatf("hold fell at %0.1f ns, s3 fell at %0.1f ns", t_hold_fall, t_s3_fall));
        check("reset closes one clock after s3 opens", t_rst_rise - t_s3_fall == PERIOD,
              $sformatf("s3 fell at %0.1f ns, rst rose at %0.1f ns", t_s3_fall, t_rst_rise));
    endtask

    // gate falls and the window ends
    // hold within limit clocks of the window's end, then the reset closes
    task automatic close_window(input int limit);
        expect_output("hold rises", P_HOLD, 1'b1, limit);
        expect_output("hold falls", P_HOLD, 1'b0, HOLD_CLOCKS + 1);
        expect_output("reset closes", P_RST, 1'b1, 3);
        check_hold();
    endtask

    task automatic end_window();
        into_clock(30.0);
        gate = 1'b0;
        close_window(5);
    endtask

    task automatic check_sleep();
        int edges;
        check("SLEEP outputs", outputs === SLEEP_OUTPUTS, $sformatf("outputs %b", outputs));
        edges = gated_edges;
        repeat (10) @(negedge clk);
        check("clock stopped in SLEEP", gated_edges == edges,
              $sformatf("%0d gated edges in 10 clocks", gated_edges - edges));
    endtask

    task automatic go_to_sleep();
        into_clock(30.0);
        en = 1'b0;
        gate = 1'b0;
        expect_output("pd rises", P_PD, 1'b1, 10);
        range_hi = 1'b0;
        repeat (2) @(negedge clk);
    endtask

    // random stimulus
    int seed = SEED;

    function automatic int draw(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    task automatic random_changes();
        int span, which;

        foreach (marks[i])
            marks[i] = 0;

        for (int i = 0; i < CHANGES; i++) begin
            which = draw(10);
            span = which < 3 ? 3 : which < 7 ? 20 : 60;
            repeat (1 + draw(span)) @(posedge clk);
            #(GUARD + draw($rtoi((PERIOD - 2 * GUARD) * 1000.0)) / 1000.0);

            which = draw(100);
            if (which < 15)
                en = !en;
            else if (which < 75)
                gate = !gate;
            else
                range_hi = !range_hi;
            changes++;
        end
        repeat (RESET_CLOCKS + 20) @(posedge clk);
    endtask

    task automatic check_coverage();
        string line = "random sequence:";
        for (int i = 0; i < MARKS; i++) begin
            mark_t which = mark_t'(i);
            line = {line, $sformatf(" %s %0d", which.name(), marks[i])};
            check($sformatf("random sequence reaches %s", which.name()), marks[i] >= COVERAGE_MIN,
                  $sformatf("%0d times, at least %0d wanted", marks[i], COVERAGE_MIN));
        end
        $display("%s", line);
    endtask

    realtime delay_offsets[5] = '{1.0, 20.0, 50.0, 80.0, 99.0};

    initial begin
        repeat (CLOCK_LIMIT) @(posedge clk);
        check("bench finishes within its clock limit", 1'b0, $sformatf("%0d clocks", CLOCK_LIMIT));
        finish_run();
    end

    initial begin
        bit seen;
        int falls;
        realtime t_change, t_gate, delay;
        realtime worst_open, worst_sample;

        // reset from power-up
        #10 rst_n = 1'b0;
        #1;
        check("counts of the design", dut.WAKE_CLOCKS == WAKE_CLOCKS && dut.RESET_CLOCKS == RESET_CLOCKS
              && dut.HOLD_CLOCKS == HOLD_CLOCKS && dut.SAMPLE_CLOCKS == SAMPLE_CLOCKS,
              $sformatf("wake %0d reset %0d hold %0d sample %0d", dut.WAKE_CLOCKS, dut.RESET_CLOCKS,
                        dut.HOLD_CLOCKS, dut.SAMPLE_CLOCKS));
        check("reset outputs", outputs === SLEEP_OUTPUTS, $sformatf("outputs %b", outputs));
        @(posedge clk);
        comparing = 1'b1;
        repeat (2) @(posedge clk);
        #30 rst_n = 1'b1;
        repeat (4) @(negedge clk);
        case_name = "reset";
        check_sleep();

        // gate already high when en rises, en at each phase of the clock
        case_name = "gate with en";
        worst_open = 0.0;
        worst_sample = 0.0;
        foreach (delay_offsets[i]) begin
            if (i > 0) begin
                into_clock(30.0);
                en = 1'b0;
                expect_output("pd rises", P_PD, 1'b1, 6);
            end
            into_clock(20.0);
            gate = 1'b1;
            repeat (3) @(posedge clk);
            into_clock(delay_offsets[i]);
            en = 1'b1;
            expect_output("pd falls", P_PD, 1'b0, 4);
            expect_output("window starts", P_RST, 1'b0, WAKE_CLOCKS + 6);
            check("reset closed for WAKE_CLOCKS + 1", t_rst_fall - t_pd_fall == (WAKE_CLOCKS + 1) * PERIOD,
                  $sformatf("%0d clocks", clocks(t_rst_fall - t_pd_fall)));
            delay = t_rst_fall - t_en_rise;
            check($sformatf("en to the reset opening, en at +%0.0f ns", delay_offsets[i]),
                  delay <= WAKE_LIMIT, $sformatf("%0.1f ns", delay));
            if (delay > worst_open)
                worst_open = delay;
            check_entry();
            if (t_sample_fall - t_en_rise > worst_sample)
                worst_sample = t_sample_fall - t_en_rise;
            end_window();
        end
        $display("gate with en: reset opens %0.1f ns and sample falls %0.1f ns after en, at worst",
                 worst_open, worst_sample);
        go_to_sleep();

        // gate rising in each of the last WAKE clocks
        case_name = "gate in the last WAKE clocks";
        for (int k = WAKE_CLOCKS - 3; k < WAKE_CLOCKS; k++) begin
            into_clock(30.0);
            en = 1'b1;
            reach(WAKE, k, WAKE_CLOCKS + 4);
            #(70.0 - GUARD) gate = 1'b1;
            expect_output("window starts", P_RST, 1'b0, 6);
            check("window starts at its first chance",
                  t_rst_fall - t_pd_fall <= (WAKE_CLOCKS + 4) * PERIOD,
                  $sformatf("%0d clocks after pd fell", clocks(t_rst_fall - t_pd_fall)));
            check_entry();
            end_window();
            go_to_sleep();
        end

        // gate rising in the last HOLD clock and in the two clocks before the reset closes
        case_name = "gate in the HOLD exit";
        into_clock(40.0);
        en = 1'b1;
        for (int k = HOLD_CLOCKS - 1; k <= HOLD_CLOCKS + 1; k++) begin
            into_clock(70.0);
            gate = 1'b1;
            expect_output("window starts", P_RST, 1'b0, WAKE_CLOCKS + RESET_CLOCKS + 6);
            check_entry();
            into_clock(30.0);
            gate = 1'b0;
            reach(HOLD, k, HOLD_CLOCKS + 8);
            #(10.0 - GUARD) gate = 1'b1;
            expect_output("reset closes", P_RST, 1'b1, 4);
            check_hold();
            expect_output("pending gate served", P_RST, 1'b0, RESET_CLOCKS + 6);
            check("reset closed for RESET_CLOCKS", t_rst_fall - t_rst_rise >= RESET_CLOCKS * PERIOD,
                  $sformatf("%0d clocks", clocks(t_rst_fall - t_rst_rise)));
            check_entry();
            end_window();
        end

        // range_hi moving while gate is high
        case_name = "range moving with gate high";
        into_clock(10.0);
        gate = 1'b1;
        expect_output("window starts", P_RST, 1'b0, RESET_CLOCKS + 6);
        repeat (3) @(posedge clk);
        #45 range_hi = 1'b1;
        seen = 1'b1;
        repeat (8) begin
            @(negedge clk);
            seen &= !hi && s2;
        end
        check("range held while integrating", seen, "the range moved");
        into_clock(30.0);
        gate = 1'b0;
        expect_output("hold rises", P_HOLD, 1'b1, 5);
        #20 gate = 1'b1;
        expect_output("reset closes", P_RST, 1'b1, HOLD_CLOCKS + 2);
        expect_output("s2 opens", P_S2, 1'b0, 5);
        expect_output("hi closes", P_HI, 1'b1, 2);
        check("s2 opens a clock before hi closes", t_hi_rise - t_s2_fall == PERIOD,
              $sformatf("s2 fell at %0.1f ns, hi rose at %0.1f ns", t_s2_fall, t_hi_rise));
        repeat (5) @(posedge clk);
        #30 range_hi = 1'b0;
        expect_output("hi opens", P_HI, 1'b0, 5);
        expect_output("s2 closes", P_S2, 1'b1, 2);
        check("hi opens a clock before s2 closes", t_s2_rise - t_hi_fall == PERIOD,
              $sformatf("hi fell at %0.1f ns, s2 rose at %0.1f ns", t_hi_fall, t_s2_rise));
        repeat (3) @(posedge clk);
        #80 range_hi = 1'b1;
        expect_output("s2 opens again", P_S2, 1'b0, 5);
        expect_output("hi closes again", P_HI, 1'b1, 2);
        t_change = t_hi_rise;
        expect_output("pending gate served", P_RST, 1'b0, RESET_CLOCKS + 4);
        check("reset opens RESET_CLOCKS after the last range change",
              t_rst_fall - t_change >= RESET_CLOCKS * PERIOD,
              $sformatf("%0d clocks", clocks(t_rst_fall - t_change)));
        check("window in the high range", hi && !s2, $sformatf("hi %b s2 %b", hi, s2));
        check_entry();
        end_window();

        // a full read and an immediate re-gate
        case_name = "window and re-gate";
        into_clock(50.0);
        gate = 1'b1;
        expect_output("window starts", P_RST, 1'b0, RESET_CLOCKS + 6);
        check_entry();
        repeat (5) @(posedge clk);
        into_clock(5.0);
        gate = 1'b0;
        repeat (2) @(posedge clk);
        #(GUARD) gate = 1'b1;
        close_window(5);
        expect_output("second window starts", P_RST, 1'b0, RESET_CLOCKS + 4);
        check("reset closed for RESET_CLOCKS", t_rst_fall - t_rst_rise >= RESET_CLOCKS * PERIOD,
              $sformatf("%0d clocks", clocks(t_rst_fall - t_rst_rise)));
        check_entry();
        end_window();

        // hold, then the reset closes and stays closed
        case_name = "hold and reset";
        into_clock(35.0);
        gate = 1'b1;
        expect_output("window starts", P_RST, 1'b0, RESET_CLOCKS + 6);
        check_entry();
        end_window();
        seen = 1'b1;
        repeat (3 * RESET_CLOCKS) begin
            @(negedge clk);
            seen &= rst && !s3 && !hold && !sample;
        end
        check("reset stays closed while gate is low", seen, "the reset opened");

        // gate and en falling while sample strobes
        case_name = "gate falling in the strobe";
        into_clock(35.0);
        gate = 1'b1;
        expect_output("window starts", P_RST, 1'b0, RESET_CLOCKS + 6);
        into_clock(60.0);
        gate = 1'b0;
        check_entry();
        close_window(3);

        case_name = "en falling in the strobe";
        into_clock(35.0);
        gate = 1'b1;
        expect_output("window starts", P_RST, 1'b0, RESET_CLOCKS + 6);
        into_clock(40.0);
        en = 1'b0;
        check_entry();
        close_window(3);
        expect_output("pd rises", P_PD, 1'b1, 6);
        check_sleep();
        into_clock(45.0);
        en = 1'b1;

        // en falling in INTEGRATE, high range
        case_name = "en falling in INTEGRATE";
        into_clock(65.0);
        range_hi = 1'b1;
        gate = 1'b1;
        expect_output("window starts", P_RST, 1'b0, WAKE_CLOCKS + RESET_CLOCKS + 6);
        check("window in the high range", hi && !s2, $sformatf("hi %b s2 %b", hi, s2));
        check_entry();
        repeat (3) @(posedge clk);
        into_clock(25.0);
        en = 1'b0;
        close_window(5);
        expect_output("pd rises", P_PD, 1'b1, 6);
        check("pd rises after the reset closes", t_pd_rise > t_rst_rise,
              $sformatf("rst rose at %0.1f ns, pd rose at %0.1f ns", t_rst_rise, t_pd_rise));
        check("pd rises after the range is low", t_pd_rise > t_s2_rise && t_s2_rise > t_hi_fall,
              $sformatf("hi fell at %0.1f ns, s2 rose at %0.1f ns, pd rose at %0.1f ns",
                        t_hi_fall, t_s2_rise, t_pd_rise));
        check_sleep();
        into_clock(15.0);
        gate = 1'b0;
        range_hi = 1'b0;

        // en falling in HOLD
        case_name = "en falling in HOLD";
        into_clock(15.0);
        gate = 1'b1;
        into_clock(55.0);
        en = 1'b1;
        expect_output("window starts", P_RST, 1'b0, WAKE_CLOCKS + 8);
        check_entry();
        into_clock(30.0);
        gate = 1'b0;
        expect_output("hold rises", P_HOLD, 1'b1, 5);
        #10 en = 1'b0;
        expect_output("hold falls", P_HOLD, 1'b0, HOLD_CLOCKS + 1);
        expect_output("reset closes", P_RST, 1'b1, 3);
        check_hold();
        expect_output("pd rises", P_PD, 1'b1, 6);
        check("pd rises after the reset closes", t_pd_rise > t_rst_rise,
              $sformatf("rst rose at %0.1f ns, pd rose at %0.1f ns", t_rst_rise, t_pd_rise));
        check_sleep();

        // en falling in WAKE
        case_name = "en falling in WAKE";
        falls = rst_falls;
        into_clock(45.0);
        en = 1'b1;
        expect_output("pd falls", P_PD, 1'b0, 4);
        repeat (5) @(posedge clk);
        into_clock(45.0);
        en = 1'b0;
        expect_output("pd rises", P_PD, 1'b1, 5);
        check("reset stays closed", rst_falls == falls, "rst fell");
        check_sleep();

        // range_hi set in SLEEP and gate with en, so the range moves inside WAKE
        case_name = "range set in SLEEP";
        into_clock(25.0);
        range_hi = 1'b1;
        gate = 1'b1;
        repeat (3) @(posedge clk);
        into_clock(1.0);
        en = 1'b1;
        expect_output("pd falls", P_PD, 1'b0, 4);
        expect_output("s2 opens", P_S2, 1'b0, 4);
        expect_output("hi closes", P_HI, 1'b1, 2);
        check("s2 opens two clocks after pd falls", t_s2_fall - t_pd_fall == 2 * PERIOD,
              $sformatf("pd fell at %0.1f ns, s2 fell at %0.1f ns", t_pd_fall, t_s2_fall));
        check("s2 opens a clock before hi closes", t_hi_rise - t_s2_fall == PERIOD,
              $sformatf("s2 fell at %0.1f ns, hi rose at %0.1f ns", t_s2_fall, t_hi_rise));
        expect_output("window starts", P_RST, 1'b0, WAKE_CLOCKS + 2);
        check("reset closed for WAKE_CLOCKS + 1", t_rst_fall - t_pd_fall == (WAKE_CLOCKS + 1) * PERIOD,
              $sformatf("%0d clocks", clocks(t_rst_fall - t_pd_fall)));
        check("range settles inside WAKE", t_rst_fall - t_hi_rise == (WAKE_CLOCKS - 2) * PERIOD,
              $sformatf("hi rose at %0.1f ns, rst fell at %0.1f ns", t_hi_rise, t_rst_fall));
        check("en to the reset opening, high range", t_rst_fall - t_en_rise <= WAKE_LIMIT,
              $sformatf("%0.1f ns", t_rst_fall - t_en_rise));
        check("window in the high range", hi && !s2, $sformatf("hi %b s2 %b", hi, s2));
        check_entry();
        end_window();
        into_clock(30.0);
        en = 1'b0;
        expect_output("hi opens", P_HI, 1'b0, 5);
        expect_output("s2 closes", P_S2, 1'b1, 2);
        expect_output("pd rises", P_PD, 1'b1, 3);
        check("pd rises after s2 closes", t_pd_rise > t_s2_rise,
              $sformatf("s2 rose at %0.1f ns, pd rose at %0.1f ns", t_s2_rise, t_pd_rise));
        check_sleep();

        // range_hi rising after the SLEEP exit waits for RESET and its full count
        case_name = "range moving in WAKE";
        into_clock(25.0);
        range_hi = 1'b0;
        gate = 1'b1;
        into_clock(60.0);
        en = 1'b1;
        expect_output("pd falls", P_PD, 1'b0, 4);
        repeat (4) @(posedge clk);
        #30 range_hi = 1'b1;
        seen = 1'b1;
        repeat (WAKE_CLOCKS - 4) begin
            @(negedge clk);
            seen &= !hi && s2 && rst;
        end
        check("range held to the end of WAKE", seen, "the range moved");
        expect_output("s2 opens", P_S2, 1'b0, 4);
        expect_output("hi closes", P_HI, 1'b1, 2);
        t_change = t_hi_rise;
        expect_output("window starts", P_RST, 1'b0, RESET_CLOCKS + 4);
        check("reset opens RESET_CLOCKS after the range change",
              t_rst_fall - t_change >= RESET_CLOCKS * PERIOD,
              $sformatf("%0d clocks", clocks(t_rst_fall - t_change)));
        check("window in the high range", hi && !s2, $sformatf("hi %b s2 %b", hi, s2));
        check_entry();
        end_window();
        into_clock(30.0);
        en = 1'b0;
        expect_output("pd rises", P_PD, 1'b1, 8);
        check_sleep();
        into_clock(30.0);
        range_hi = 1'b0;

        // en low for one clock in WAKE, gate high
        case_name = "en dropping in WAKE";
        into_clock(25.0);
        gate = 1'b1;
        into_clock(45.0);
        en = 1'b1;
        expect_output("pd falls", P_PD, 1'b0, 4);
        repeat (3) @(posedge clk);
        into_clock(10.0);
        en = 1'b0;
        #(PERIOD) en = 1'b1;
        expect_output("window starts", P_RST, 1'b0, WAKE_CLOCKS + RESET_CLOCKS + 8);
        check("reset closed for WAKE_CLOCKS + 1 after pd falls", t_rst_fall - t_pd_fall >= (WAKE_CLOCKS + 1) * PERIOD,
              $sformatf("%0d clocks", clocks(t_rst_fall - t_pd_fall)));
        check_entry();
        end_window();
        into_clock(30.0);
        en = 1'b0;
        expect_output("pd rises", P_PD, 1'b1, 6);
        check_sleep();

        // en falling in WAKE after the range moved
        case_name = "en falling in WAKE, high range";
        falls = rst_falls;
        into_clock(25.0);
        range_hi = 1'b1;
        into_clock(45.0);
        en = 1'b1;
        expect_output("pd falls", P_PD, 1'b0, 4);
        expect_output("hi closes", P_HI, 1'b1, 5);
        into_clock(45.0);
        en = 1'b0;
        expect_output("hi opens", P_HI, 1'b0, 5);
        expect_output("pd rises", P_PD, 1'b1, 4);
        check("pd rises after the range is low", t_pd_rise > t_hi_fall,
              $sformatf("hi fell at %0.1f ns, pd rose at %0.1f ns", t_hi_fall, t_pd_rise));
        check("reset stays closed", rst_falls == falls, "rst fell");
        check_sleep();

        // en falling in RESET, high range
        case_name = "en falling in RESET";
        falls = rst_falls;
        into_clock(25.0);
        gate = 1'b0;
        into_clock(45.0);
        en = 1'b1;
        expect_output("pd falls", P_PD, 1'b0, 4);
        expect_output("hi closes", P_HI, 1'b1, 5);
        reach(RESET, 2, WAKE_CLOCKS + 4);
        #(45.0 - GUARD) en = 1'b0;
        expect_output("hi opens", P_HI, 1'b0, 5);
        expect_output("pd rises", P_PD, 1'b1, 5);
        check("pd rises after the range is low", t_pd_rise > t_hi_fall,
              $sformatf("hi fell at %0.1f ns, pd rose at %0.1f ns", t_hi_fall, t_pd_rise));
        check("reset stays closed", rst_falls == falls, "rst fell");
        check_sleep();
        into_clock(25.0);
        range_hi = 1'b0;

        // latency from gate to sample, reset time already over
        case_name = "latency";
        into_clock(45.0);
        en = 1'b1;
        expect_output("pd falls", P_PD, 1'b0, 4);
        repeat (WAKE_CLOCKS + 4) @(posedge clk);
        foreach (delay_offsets[i]) begin
            into_clock(delay_offsets[i]);
            gate = 1'b1;
            t_gate = $realtime;
            expect_output("sample rises", P_SAMPLE, 1'b1, 7);
            expect_output("sample falls", P_SAMPLE, 1'b0, SAMPLE_CLOCKS + 1);
            delay = t_sample_rise - t_gate;
            check($sformatf("gate to sample rise, gate at +%0.0f ns", delay_offsets[i]),
                  delay > 4 * PERIOD && delay <= 5 * PERIOD, $sformatf("%0.1f ns", delay));
            delay = t_sample_fall - t_gate;
            check($sformatf("gate to sample fall within 8 clocks, gate at +%0.0f ns", delay_offsets[i]),
                  delay > (SAMPLE_CLOCKS + 4) * PERIOD && delay <= (SAMPLE_CLOCKS + 5) * PERIOD,
                  $sformatf("%0.1f ns", delay));
            end_window();
            repeat (RESET_CLOCKS + 2) @(posedge clk);
        end

        // rst_n in a window
        case_name = "rst_n in a window";
        into_clock(35.0);
        gate = 1'b1;
        expect_output("window starts", P_RST, 1'b0, RESET_CLOCKS + 6);
        repeat (2) @(posedge clk);
        #(60.0) rst_n = 1'b0;
        #1 check("outputs go to SLEEP at once", outputs === SLEEP_OUTPUTS, $sformatf("outputs %b", outputs));
        repeat (2) @(posedge clk);
        #(20.0) rst_n = 1'b1;
        expect_output("pd falls", P_PD, 1'b0, 8);
        expect_output("window starts", P_RST, 1'b0, WAKE_CLOCKS + 4);
        check_entry();
        end_window();
        go_to_sleep();

        case_name = "random";
        random_changes();
        check_coverage();

        finish_run();
    end

endmodule
