// Sequencer reset test

module railsc_seq_reset_tb;

    timeunit 1ns;
    timeprecision 1ps;

    logic clk = 1'b0;
    logic en;
    logic above = 1'bx;
    wire run, ss_release, ss_bypass, check, pgood;
    int unknown_outputs = 0;

    railsc_seq dut (.*);

    always #10 clk = ~clk;

    // Count every output that reads X or Z
    task automatic inspect_output(string name, logic value, string state);
        if ($isunknown(value)) begin
            unknown_outputs++;
            $display("UNKNOWN: %0s is %b %0s", name, value, state);
        end
    endtask

    task automatic inspect(string state);
        inspect_output("run", run, state);
        inspect_output("ss_release", ss_release, state);
        inspect_output("ss_bypass", ss_bypass, state);
        inspect_output("check", check, state);
        inspect_output("pgood", pgood, state);
        $display("%0.3f ns: outputs %b%b%b%b%b %0s", $realtime, run, ss_release, ss_bypass, check, pgood, state);
    endtask

    // Run from shutdown to a state, then drop en
    task automatic fall_from(string state, int cycles, bit clk_high, logic above_level, logic [4:0] reached);
        @(negedge clk) #3 en = 1'b1;
        above = 1'b0;
        repeat (cycles) begin
            @(posedge clk) #2 above = above_level;
        end
        if (!clk_high) #10;
        // Note a state that differs, and go on, since the Verilator testbench judges the sequence
        if ({run, ss_release, ss_bypass, check, pgood} !== reached)
            $display("note: outputs %b before en falls in %0s where the sequence gives %b",
                     {run, ss_release, ss_bypass, check, pgood}, state, reached);

        #1 en = 1'b0;
        above = 1'bx;
        #0.001 inspect({"as en falls in ", state});
        repeat (5) @(posedge clk);
        #1 inspect({"five cycles after en fell in ", state});
    endtask

    initial begin
        // Hold en low from time 0
        // en is driven after a zero delay, so every register process already
        // waits on its edge and sees en fall from X. Given as a declaration
        // initialiser instead, en has no edge, the edge-triggered reset never
        // acts, every output reads X until en rises, and ss_bypass, check and
        // pgood stay X after that.
        #0 en = 1'b0;

        // Power-up with clk running
        #1 inspect("at power-up");
        repeat (5) @(posedge clk);
        #1 inspect("five cycles after power-up");
        repeat (100) @(posedge clk);
        #1 inspect("105 cycles after power-up");

        // en falling from each running state
        fall_from("the synchroniser", 2, 1'b1, 1'b0, 5'b00000);
        fall_from("the ramp", 30, 1'b0, 1'b0, 5'b11000);
        fall_from("the ramp end", 67, 1'b0, 1'b0, 5'b11100);
        fall_from("a check", 83, 1'b1, 1'b0, 5'b11110);
        fall_from("pgood", 100, 1'b1, 1'b1, 5'b11101);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
