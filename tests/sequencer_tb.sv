`timescale 1ns/1ps

module sequencer_tb;

    localparam realtime PERIOD = 100.0;
    localparam realtime WAKE_LIMIT = 2000.0;
    localparam int WAKE_CLOCKS = 11;
    localparam int RESET_CLOCKS = 16;
    localparam int HOLD_CLOCKS = 4;
    localparam int SAMPLE_CLOCKS = 3;

    localparam int P_RST = 0, P_S3 = 1, P_HI = 2, P_S2 = 3, P_PD = 4, P_SAMPLE = 5, P_HOLD = 6;
    localparam logic [6:0] SLEEP_OUTPUTS = 7'b1001100;

    logic clk = 1'b0;
    logic rst_n, en, gate, range_hi;
    logic rst, s3, hi, s2, pd, sample, hold;
    wire [6:0] outputs = {rst, s3, hi, s2, pd, sample, hold};

    // the counts are the ones the channel gets, so the timing checks hold for the design
    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // results
    int passed = 0, failed = 0;
    string case_name = "reset";

    task automatic check(input string name, input bit ok, input string detail);
        if (ok)
            passed++;
        else begin
            failed++;
            $display("FAIL %s: %s: %s", case_name, name, detail);
        end
    endtask

    task automatic finish_run();
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    endtask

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

    // assertions on every clock, first violation of each kept for the case
    bit monitoring = 1'b0;
    logic [6:0] last;
    string known_note, switch_note, pair_note, power_note, range_note;

    function automatic string at_time();
        return $sformatf("at %0.1f ns", $realtime);
    endfunction

    always @(negedge clk)
        if (monitoring) begin
            if ($isunknown(outputs) && known_note == "")
                known_note = $sformatf("outputs %b %s", outputs, at_time());
            if (!$isunknown(last)) begin
                if (rst && s3 && switch_note == "")
                    switch_note = {"s3 and rst both closed ", at_time()};
                if (rst != last[6] && s3 != last[5] && switch_note == "")
                    switch_note = {"s3 and rst changed in one clock ", at_time()};
                if (hi && s2 && pair_note == "")
                    pair_note = {"hi and s2 both closed ", at_time()};
                if (hi != last[4] && s2 != last[3] && pair_note == "")
                    pair_note = {"hi and s2 changed in one clock ", at_time()};
                if (pd != last[2] && !(rst && last[6]) && power_note == "")
                    power_note = {"pd changed with the reset open ", at_time()};
                if ((hi != last[4] || s2 != last[3]) && !(rst && last[6]) && range_note == "")
                    range_note = {"range changed with the reset open ", at_time()};
            end
            last = outputs;
        end

    task automatic start_case(input string name);
        case_name = name;
        known_note = "";
        switch_note = "";
        pair_note = "";
        power_note = "";
        range_note = "";
    endtask

    task automatic end_case();
        check("outputs known on every clock", known_note == "", known_note);
        check("s3 and rst break before make", switch_note == "", switch_note);
        check("hi and s2 break before make", pair_note == "", pair_note);
        check("pd moves with the reset closed", power_note == "", power_note);
        check("range moves with the reset closed", range_note == "", range_note);
    endtask

    // stimulus and waiting
    function automatic logic probe(input int which);
        return outputs[6 - which];
    endfunction

    // asynchronous inputs change this far into a clock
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

    function automatic int clocks(input realtime span);
        return $rtoi(span / PERIOD + 0.5);
    endfunction

    task automatic expect_output(input string name, input int which, input logic level, input int limit);
        bit seen;
        await(which, level, limit, seen);
        check(name, seen, $sformatf("not seen within %0d clocks %s", limit, at_time()));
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

    // gate falls and the window ends
    task automatic end_window();
        into_clock(30.0);
        gate = 1'b0;
        expect_output("hold rises", P_HOLD, 1'b1, 5);
        expect_output("hold falls", P_HOLD, 1'b0, HOLD_CLOCKS + 1);
        expect_output("reset closes", P_RST, 1'b1, 3);
        check("hold lasts HOLD_CLOCKS", t_hold_fall - t_hold_rise == HOLD_CLOCKS * PERIOD,
              $sformatf("%0d clocks", clocks(t_hold_fall - t_hold_rise)));
        check("s3 opens one clock after hold ends", t_s3_fall - t_hold_fall == PERIOD,
              $sformatf("hold fell at %0.1f ns, s3 fell at %0.1f ns", t_hold_fall, t_s3_fall));
        check("reset closes one clock after s3 opens", t_rst_rise - t_s3_fall == PERIOD,
              $sformatf("s3 fell at %0.1f ns, rst rose at %0.1f ns", t_s3_fall, t_rst_rise));
    endtask

    task automatic check_sleep();
        int edges;
        check("SLEEP outputs", outputs === SLEEP_OUTPUTS, $sformatf("outputs %b", outputs));
        edges = gated_edges;
        repeat (10) @(negedge clk);
        check("clock stopped in SLEEP", gated_edges == edges,
              $sformatf("%0d gated edges in 10 clocks", gated_edges - edges));
    endtask

    realtime delay_offsets[5] = '{1.0, 20.0, 50.0, 80.0, 99.0};

    initial begin
        #(PERIOD * 20000);
        check("bench finishes", 1'b0, "time-out");
        finish_run();
    end

    initial begin
        bit seen;
        int falls;
        realtime t_change, t_gate, delay;
        realtime worst_open, worst_sample;

        // reset
        rst_n = 1'b1;
        en = 1'b0;
        gate = 1'b0;
        range_hi = 1'b0;
        #10 rst_n = 1'b0;
        #1;
        check("counts of the design", dut.WAKE_CLOCKS == WAKE_CLOCKS && dut.RESET_CLOCKS == RESET_CLOCKS
              && dut.HOLD_CLOCKS == HOLD_CLOCKS && dut.SAMPLE_CLOCKS == SAMPLE_CLOCKS,
              $sformatf("wake %0d reset %0d hold %0d sample %0d", dut.WAKE_CLOCKS, dut.RESET_CLOCKS,
                        dut.HOLD_CLOCKS, dut.SAMPLE_CLOCKS));
        check("outputs known after rst_n", !$isunknown(outputs), $sformatf("outputs %b", outputs));
        check("reset outputs", outputs === SLEEP_OUTPUTS, $sformatf("outputs %b", outputs));
        monitoring = 1'b1;
        repeat (3) @(posedge clk);
        #30 rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check_sleep();
        end_case();

        // gate already high when en rises, en at each phase of the clock
        start_case("gate with en");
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
        end_case();

        // gate rising in the last WAKE clock
        start_case("gate in the last WAKE clock");
        into_clock(60.0);
        en = 1'b0;
        expect_output("pd rises", P_PD, 1'b1, 6);
        into_clock(30.0);
        en = 1'b1;
        expect_output("pd falls", P_PD, 1'b0, 4);
        repeat (WAKE_CLOCKS - 1) @(posedge clk);
        #30;
        check("bench reaches the last WAKE clock", dut.state === 3'd1 && dut.timer === 0,
              $sformatf("state %0d timer %0d", dut.state, dut.timer));
        gate = 1'b1;
        expect_output("window starts", P_RST, 1'b0, 6);
        check_entry();
        end_window();
        end_case();

        // gate rising in the clock between hold falling and the reset closing
        start_case("gate in the HOLD exit");
        into_clock(70.0);
        gate = 1'b1;
        expect_output("window starts", P_RST, 1'b0, RESET_CLOCKS + 6);
        check_entry();
        into_clock(30.0);
        gate = 1'b0;
        expect_output("hold rises", P_HOLD, 1'b1, 5);
        expect_output("hold falls", P_HOLD, 1'b0, HOLD_CLOCKS + 1);
        expect_output("s3 opens", P_S3, 1'b0, 2);
        check("bench is in the HOLD exit", !rst && !s3 && !hold, $sformatf("outputs %b", outputs));
        #10 gate = 1'b1;
        expect_output("reset closes", P_RST, 1'b1, 2);
        expect_output("pending gate served", P_RST, 1'b0, RESET_CLOCKS + 6);
        check("reset closed for RESET_CLOCKS", t_rst_fall - t_rst_rise >= RESET_CLOCKS * PERIOD,
              $sformatf("%0d clocks", clocks(t_rst_fall - t_rst_rise)));
        check_entry();
        end_window();
        end_case();

        // range_hi moving while gate is high
        start_case("range moving with gate high");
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
        check("range held while integrating", seen, at_time());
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
        end_case();

        // a full window and an immediate re-gate
        start_case("window and re-gate");
        into_clock(50.0);
        gate = 1'b1;
        expect_output("window starts", P_RST, 1'b0, RESET_CLOCKS + 6);
        check_entry();
        repeat (5) @(posedge clk);
        into_clock(5.0);
        gate = 1'b0;
        repeat (2) @(posedge clk);
        gate = 1'b1;
        expect_output("hold rises", P_HOLD, 1'b1, 5);
        expect_output("hold falls", P_HOLD, 1'b0, HOLD_CLOCKS + 1);
        expect_output("reset closes", P_RST, 1'b1, 3);
        expect_output("second window starts", P_RST, 1'b0, RESET_CLOCKS + 4);
        check("reset closed for RESET_CLOCKS", t_rst_fall - t_rst_rise >= RESET_CLOCKS * PERIOD,
              $sformatf("%0d clocks", clocks(t_rst_fall - t_rst_rise)));
        check_entry();
        end_window();
        end_case();

        // hold, then the reset closes and stays closed
        start_case("hold and reset");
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
        check("reset stays closed while gate is low", seen, at_time());
        end_case();

        // en falling in INTEGRATE, high range
        start_case("en falling in INTEGRATE");
        into_clock(65.0);
        gate = 1'b1;
        expect_output("window starts", P_RST, 1'b0, RESET_CLOCKS + 6);
        check_entry();
        repeat (3) @(posedge clk);
        into_clock(25.0);
        en = 1'b0;
        expect_output("hold rises", P_HOLD, 1'b1, 5);
        expect_output("hold falls", P_HOLD, 1'b0, HOLD_CLOCKS + 1);
        check("hold lasts HOLD_CLOCKS", t_hold_fall - t_hold_rise == HOLD_CLOCKS * PERIOD,
              $sformatf("%0d clocks", clocks(t_hold_fall - t_hold_rise)));
        expect_output("reset closes", P_RST, 1'b1, 3);
        expect_output("pd rises", P_PD, 1'b1, 6);
        check("pd rises after the reset closes", t_pd_rise > t_rst_rise,
              $sformatf("rst rose at %0.1f ns, pd rose at %0.1f ns", t_rst_rise, t_pd_rise));
        check_sleep();
        gate = 1'b0;
        range_hi = 1'b0;
        end_case();

        // en falling in HOLD
        start_case("en falling in HOLD");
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
        check("HOLD completes", t_hold_fall - t_hold_rise == HOLD_CLOCKS * PERIOD,
              $sformatf("%0d clocks", clocks(t_hold_fall - t_hold_rise)));
        expect_output("reset closes", P_RST, 1'b1, 3);
        expect_output("pd rises", P_PD, 1'b1, 6);
        check("pd rises after the reset closes", t_pd_rise > t_rst_rise,
              $sformatf("rst rose at %0.1f ns, pd rose at %0.1f ns", t_rst_rise, t_pd_rise));
        check_sleep();
        end_case();

        // en falling in WAKE
        start_case("en falling in WAKE");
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
        end_case();

        // range_hi set in SLEEP and gate with en: the range moves inside WAKE
        start_case("range set in SLEEP");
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
        end_case();

        // range_hi rising after the SLEEP exit waits for RESET and its full count
        start_case("range moving in WAKE");
        range_hi = 1'b0;
        into_clock(25.0);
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
        check("range held to the end of WAKE", seen, at_time());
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
        end_case();

        // en low for one clock in WAKE, gate high
        start_case("en dropping in WAKE");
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
        end_case();

        // en falling in WAKE after the range moved
        start_case("en falling in WAKE, high range");
        falls = rst_falls;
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
        end_case();

        // en falling in RESET, high range
        start_case("en falling in RESET");
        falls = rst_falls;
        into_clock(45.0);
        en = 1'b1;
        expect_output("pd falls", P_PD, 1'b0, 4);
        expect_output("hi closes", P_HI, 1'b1, 5);
        repeat (WAKE_CLOCKS) @(posedge clk);
        #30;
        check("bench reaches RESET", dut.state === 3'd2, $sformatf("state %0d", dut.state));
        into_clock(45.0);
        en = 1'b0;
        expect_output("hi opens", P_HI, 1'b0, 5);
        expect_output("pd rises", P_PD, 1'b1, 5);
        check("pd rises after the range is low", t_pd_rise > t_hi_fall,
              $sformatf("hi fell at %0.1f ns, pd rose at %0.1f ns", t_hi_fall, t_pd_rise));
        check("reset stays closed", rst_falls == falls, "rst fell");
        check_sleep();
        range_hi = 1'b0;
        end_case();

        // latency from gate to sample, reset time already over
        start_case("latency");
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
            check($sformatf("gate to sample fall, gate at +%0.0f ns", delay_offsets[i]),
                  delay > (SAMPLE_CLOCKS + 4) * PERIOD && delay <= (SAMPLE_CLOCKS + 5) * PERIOD,
                  $sformatf("%0.1f ns", delay));
            end_window();
            repeat (RESET_CLOCKS + 2) @(posedge clk);
        end
        end_case();

        finish_run();
    end

endmodule
