// Sequencer testbench

module railsc_seq_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam realtime PERIOD = 20.0;
    localparam int SYNC_EDGES = 3;
    localparam int RAMP_CYCLES = 64;
    localparam int CHECK_DELAY = 16;
    localparam int CHECK_INTERVAL = 4;
    localparam int BYPASS_EDGE = SYNC_EDGES + RAMP_CYCLES;
    localparam int FIRST_CHECK_EDGE = BYPASS_EDGE + CHECK_DELAY;
    localparam int WAKE_LIMIT = 400;

    typedef enum {ABOVE_LOW, ABOVE_HIGH, ABOVE_RANDOM, ABOVE_OUTSIDE_CHECKS} above_mode_t;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic above = 1'b0;
    logic run, ss_release, ss_bypass, check, pgood;

    above_mode_t above_mode = ABOVE_LOW;
    string phase = "power-up";
    int failures = 0;
    int quiet_edges = 0;
    int checks_seen = 0;
    int wakes = 0;

    railsc_seq dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Fixed-seed xorshift, so every run draws the same stimulus
    int unsigned random_state = 32'd2463534242;

    function automatic int unsigned draw(int unsigned span);
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state % span;
    endfunction

    function automatic bit coin();
        return draw(2) == 1;
    endfunction

    // Reporting
    // Only the first failures are printed, since one fault fails a check on
    // almost every clock edge from then on.
    localparam int PRINTED_FAILURES = 40;

    function automatic void fail(string message);
        failures++;
        if (failures <= PRINTED_FAILURES)
            $display("FAIL at %0.3f ns, %s: %s", $realtime, phase, message);
        if (failures == PRINTED_FAILURES)
            $display("further failures are counted without a message");
    endfunction

    task automatic begin_phase(string name);
        phase = name;
        $display("%0.3f ns: %s", $realtime, name);
    endtask

    // Plan of the wake
    // planned_rises counts rising edges of the register clock since en rose.
    // en rising while clk is high opens the gate at once, and that short pulse
    // is the first edge, so run is then due at the second rising edge of clk
    // after en rather than the third.
    int planned_rises = 0;
    int planned_falls = 0;
    logic planned_check = 1'b0;
    logic planned_pgood = 1'b0;
    wire planned_run = planned_rises >= SYNC_EDGES;
    wire planned_bypass = planned_rises >= BYPASS_EDGE;

    always @(posedge en) if (clk) planned_rises = 1;

    always @(negedge en) begin
        planned_rises = 0;
        planned_falls = 0;
        planned_check = 1'b0;
        planned_pgood = 1'b0;
    end

    always @(posedge clk) if (en && !planned_pgood) planned_rises++;

    always @(negedge clk) begin
        if (en && !planned_pgood && planned_bypass) begin
            if (planned_check && above) planned_pgood = 1'b1;
            planned_falls++;
            planned_check = planned_falls >= CHECK_DELAY
                            && (planned_falls - CHECK_DELAY) % CHECK_INTERVAL == 0;
        end
    end

    // Register clock edges, and clk edges for the log
    int gclk_rises = 0;
    int clk_rises = 0;
    logic en_settled = 1'b0;

    always @(en) en_settled <= en;
    always @(negedge en) gclk_rises = 0;
    always @(posedge dut.gclk) gclk_rises++;
    always @(posedge en) clk_rises = 0;
    always @(posedge clk) if (en) clk_rises++;

    // Flag every register clock edge in shutdown or after pgood. en_settled
    // lags en by one update, so the fall of gclk that en itself causes when
    // it drops while clk is high is left out.
    always @(posedge dut.gclk or negedge dut.gclk) begin
        if ((!en && !en_settled) || pgood) begin
            quiet_edges++;
            fail($sformatf("register clock edge with en %b and pgood %b", en, pgood));
        end
    end

    // Compare with the plan 1 ns after every clock edge
    function automatic void expect_level(string name, logic actual, logic planned);
        if (actual !== planned) fail($sformatf("%s is %b where the plan has %b", name, actual, planned));
    endfunction

    always @(clk) begin
        #1;
        expect_level("run", run, planned_run);
        expect_level("ss_release", ss_release, planned_run);
        expect_level("ss_bypass", ss_bypass, planned_bypass);
        expect_level("check", check, planned_check);
        expect_level("pgood", pgood, planned_pgood);
        if (gclk_rises != planned_rises)
            fail($sformatf("register clock rose %0d times since en where the plan has %0d",
                           gclk_rises, planned_rises));
    end

    // Log the wake
    always @(posedge run)
        $display("  run and ss_release rise at register clock edge %0d, clk edge %0d", gclk_rises, clk_rises);
    always @(posedge ss_bypass) $display("  ss_bypass rises at register clock edge %0d", gclk_rises);
    always @(posedge check) checks_seen++;
    always @(posedge pgood) begin
        wakes++;
        $display("  pgood rises after %0d register clock edges and %0d checks", gclk_rises, checks_seen);
    end
    always @(posedge en) checks_seen = 0;

    // Comparator decisions, changed 2 ns after the rising edge as the comparator does
    always @(posedge clk) begin
        #2;
        case (above_mode)
            ABOVE_LOW:            above = 1'b0;
            ABOVE_HIGH:           above = 1'b1;
            ABOVE_RANDOM:         above = draw(4) == 0;
            ABOVE_OUTSIDE_CHECKS: above = !check;
        endcase
    end

    // Stimulus helpers
    // en moves only at a quarter or three quarters of a nanosecond, so it
    // never meets a clock edge, a comparison or a comparator decision.
    task automatic wait_cycles(int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic settle_in(bit high);
        if (high) @(posedge clk);
        else      @(negedge clk);
        #(2.25 + 0.5 * draw(13));
    endtask

    task automatic drop_en();
        en = 1'b0;
        #0.001;
        if ({run, ss_release, ss_bypass, check, pgood} !== 5'b0)
            fail($sformatf("outputs %b still set after en fell", {run, ss_release, ss_bypass, check, pgood}));
    endtask

    task automatic rise(bit high);
        settle_in(high);
        en = 1'b1;
    endtask

    task automatic fall(bit high);
        settle_in(high);
        drop_en();
    endtask

    task automatic wait_pgood(int limit);
        for (int cycle = 0; cycle < limit && !pgood; cycle++) @(posedge clk);
        if (!pgood) fail($sformatf("pgood still low %0d cycles on", limit));
    endtask

    task automatic glitch_high();
        settle_in(coin());
        en = 1'b1;
        #(0.5 * (1 + draw(39)));
        drop_en();
    endtask

    task automatic glitch_low();
        settle_in(coin());
        drop_en();
        #(0.5 * (1 + draw(39)));
        en = 1'b1;
    endtask

    // Scenarios
    int drop_points[] = '{1, 2, 3, 10, 40, 66, 67, 70, 82, 83, 86, 90};

    initial begin
        int ramp_point;
        bit clk_high;

        // Shut down from power-up
        begin_phase("shutdown from power-up");
        wait_cycles(50);

        // Wake in each clock phase with above high throughout
        for (int index = 0; index < 2; index++) begin
            clk_high = index[0];
            begin_phase(clk_high ? "wake with en rising while clk is high" : "wake with en rising while clk is low");
            above_mode = ABOVE_HIGH;
            rise(clk_high);
            wait_pgood(WAKE_LIMIT);
            begin_phase("after pgood");
            wait_cycles(40);
            fall(coin());
            begin_phase("shutdown");
            wait_cycles(20);
        end

        // Hold above low at the checks, then high only between them
        begin_phase("above low at every check");
        above_mode = ABOVE_LOW;
        rise(0);
        wait_cycles(FIRST_CHECK_EDGE + 10 * CHECK_INTERVAL);
        begin_phase("above high only between checks");
        above_mode = ABOVE_OUTSIDE_CHECKS;
        wait_cycles(10 * CHECK_INTERVAL);
        begin_phase("above high at the next check");
        above_mode = ABOVE_HIGH;
        wait_pgood(CHECK_INTERVAL + 2);
        wait_cycles(10);
        fall(1);
        wait_cycles(10);

        // Random comparator decisions
        for (int trial = 0; trial < 8; trial++) begin
            begin_phase($sformatf("random above, wake %0d", trial));
            above_mode = ABOVE_RANDOM;
            rise(coin());
            wait_pgood(WAKE_LIMIT);
            wait_cycles(5 + draw(20));
            fall(coin());
            wait_cycles(1 + draw(10));
        end

        // Drop en from every state, in both clock phases
        above_mode = ABOVE_LOW;
        for (int index = 0; index < 2; index++) begin
            clk_high = index[0];
            foreach (drop_points[point]) begin
                begin_phase($sformatf("en falls after clk edge %0d, clk %0s", drop_points[point],
                                      clk_high ? "high" : "low"));
                rise(0);
                wait_cycles(drop_points[point] - int'(clk_high));
                fall(clk_high);
                wait_cycles(5);
            end
            begin_phase($sformatf("en falls after pgood, clk %0s", clk_high ? "high" : "low"));
            above_mode = ABOVE_HIGH;
            rise(coin());
            wait_pgood(WAKE_LIMIT);
            wait_cycles(3);
            fall(clk_high);
            above_mode = ABOVE_LOW;
            wait_cycles(5);
        end

        // Restart during the ramp
        for (int trial = 0; trial < 6; trial++) begin
            ramp_point = SYNC_EDGES + 1 + draw(RAMP_CYCLES - 2);
            begin_phase($sformatf("en falls at ramp cycle %0d and rises again", ramp_point - SYNC_EDGES));
            above_mode = ABOVE_HIGH;
            rise(coin());
            wait_cycles(ramp_point - 1);
            fall(coin());
            wait_cycles(draw(3));
            rise(coin());
            wait_pgood(WAKE_LIMIT);
            fall(coin());
            wait_cycles(3);
        end

        // Short high pulses on en from shutdown
        begin_phase("en high for less than a period");
        above_mode = ABOVE_RANDOM;
        for (int trial = 0; trial < 40; trial++) begin
            glitch_high();
            wait_cycles(1 + draw(4));
        end

        // Short low pulses on en from the ramp, the checks and after pgood
        for (int trial = 0; trial < 24; trial++) begin
            begin_phase($sformatf("en low for less than a period, %0s",
                                  trial % 3 == 0 ? "ramp" : trial % 3 == 1 ? "checks" : "after pgood"));
            above_mode = trial % 3 == 2 ? ABOVE_HIGH : ABOVE_LOW;
            rise(coin());
            if (trial % 3 == 2) wait_pgood(WAKE_LIMIT);
            else wait_cycles(trial % 3 == 0 ? SYNC_EDGES + 1 + draw(RAMP_CYCLES - 2)
                                            : FIRST_CHECK_EDGE - 2 + draw(12));
            glitch_low();
            above_mode = ABOVE_RANDOM;
            wait_pgood(WAKE_LIMIT);
            fall(coin());
            wait_cycles(2);
        end

        // Random enable pattern
        begin_phase("random en and above");
        above_mode = ABOVE_RANDOM;
        for (int trial = 0; trial < 200; trial++) begin
            rise(coin());
            wait_cycles(draw(160));
            if (coin()) glitch_low();
            wait_cycles(draw(40));
            fall(coin());
            if (coin()) glitch_high();
            wait_cycles(draw(6));
        end

        $display("%0.3f ns: done, %0d wakes reached pgood, %0d register clock edges in shutdown or after pgood",
                 $realtime, wakes, quiet_edges);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
