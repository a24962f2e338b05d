// Railsc power sequencer

module railsc_seq (
    input  logic clk,
    input  logic en,
    input  logic above,
    output logic run,
    output logic ss_release,
    output logic ss_bypass,
    output logic check,
    output logic pgood
);

    localparam int RAMP_CYCLES = 64;
    localparam int CHECK_DELAY = 16;
    localparam int CHECK_INTERVAL = 4;

    logic       gclk;
    logic [2:0] sync;
    logic [5:0] ramp_count;
    logic [3:0] check_count;

    // Gate the clock off in shutdown and once pgood is up, so no register
    // toggles its clock buffers then. pgood only changes while clk is low.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__and3b_1 clock_gate (.A_N(pgood), .B(clk), .C(en), .X(gclk));
`else
    assign gclk = clk & en & ~pgood;
`endif

    // Synchronise en. The first stage samples a constant one, so a short
    // first pulse on gclk (en rising while clk is high) is harmless.
    always_ff @(posedge gclk or negedge en) begin
        if (!en) sync <= '0;
        else     sync <= {sync[1:0], 1'b1};
    end

    assign run        = sync[2];
    assign ss_release = sync[2];

    // Count the soft-start ramp
    always_ff @(posedge gclk or negedge en) begin
        if (!en) begin
            ramp_count <= '0;
            ss_bypass  <= 1'b0;
        end else if (run && !ss_bypass) begin
            ramp_count <= ramp_count + 6'd1;
            if (ramp_count == 6'(RAMP_CYCLES - 1)) ss_bypass <= 1'b1;
        end
    end

    // Schedule the pgood checks
    // check_count runs up to CHECK_DELAY - 1 after ss_bypass and then cycles
    // through its last CHECK_INTERVAL values, so the first check decision is
    // the sixteenth after ss_bypass, when the rail has followed the bypass
    // step, and later ones come every fourth cycle. check moves on the
    // falling edge, so it is steady while the comparator samples, and every
    // other decision regulates.
    always_ff @(negedge gclk or negedge en) begin
        if (!en) begin
            check_count <= '0;
            check       <= 1'b0;
        end else if (ss_bypass) begin
            check_count <= (check_count == 4'(CHECK_DELAY - 1)) ? 4'(CHECK_DELAY - CHECK_INTERVAL)
                                                                : check_count + 4'd1;
            check       <= (check_count == 4'(CHECK_DELAY - 1));
        end
    end

    // Raise pgood when a check decision finds vout above the check threshold
    always_ff @(negedge gclk or negedge en) begin
        if (!en)                pgood <= 1'b0;
        else if (check && above) pgood <= 1'b1;
    end

endmodule
