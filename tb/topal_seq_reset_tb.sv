`timescale 1ns / 1ps

// Reset test of topal_seq: any unknown output after reset is a failure
module topal_seq_reset_tb;

    localparam int PERIOD = 1000;          // ns, the 1 MHz clock
    localparam real SETTLE = 0.001;        // ns, one step of the precision
    localparam int READY_COUNT = 96;
    localparam int LANES = 128;
    localparam int SHOWN_FAILURES = 40;

    // Every lane starts clk, en and rst_n at one of 0, 1, x and z (64 lanes), and is released
    // from reset with en low (lanes 0 to 63) or high (lanes 64 to 127). trim_in starts with its
    // four bits at the four levels, in an order that turns with the lane, and then holds the lane's code.
    localparam logic [3:0] LEVELS = 4'bzx10;

    // bench phases, shared by every lane
    logic clk = 1'b0;
    logic clock_running = 1'b0;
    logic clock_unknown = 1'b0;
    logic at_start = 1'b1;
    logic reset_asserted = 1'b0;
    logic en_set = 1'b0;
    logic en_raised = 1'b0;
    logic en_unknown = 1'b0;
    logic trim_in_unknown = 1'b0;

    logic [LANES-1:0] pd_n, ready;
    logic [LANES-1:0][3:0] trim;

    function automatic logic [3:0] code_of(input int lane);
        return 4'(lane / 8);
    endfunction

    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        localparam logic START_CLK = LEVELS[lane % 4];
        localparam logic START_EN = LEVELS[(lane / 4) % 4];
        localparam logic START_RST_N = LEVELS[(lane / 16) % 4];
        localparam logic RELEASE_EN = lane / 64;
        localparam logic [3:0] START_TRIM_IN = {LEVELS[(lane + 3) % 4], LEVELS[(lane + 2) % 4],
                                                LEVELS[(lane + 1) % 4], LEVELS[lane % 4]};

        logic lane_clk, lane_en, lane_rst_n;
        logic [3:0] lane_trim_in;
        assign lane_clk = clock_unknown ? 1'bx : clock_running ? clk : START_CLK;
        assign lane_rst_n = at_start ? START_RST_N : !reset_asserted;
        assign lane_en = en_unknown ? 1'bx : en_raised ? 1'b1 : en_set ? RELEASE_EN : START_EN;
        assign lane_trim_in = trim_in_unknown ? 4'bxxxx : at_start ? START_TRIM_IN : code_of(lane);

        topal_seq dut (
            .clk(lane_clk), .rst_n(lane_rst_n), .en(lane_en), .trim_in(lane_trim_in),
            .pd_n(pd_n[lane]), .ready(ready[lane]), .trim(trim[lane])
        );
    end

    initial forever begin
        #(PERIOD / 2);
        if (clock_running) clk = !clk;
    end

    // edges since each lane was let out of reset with en high
    int released_edges = -1;
    int raised_edges = -1;

    always @(posedge clk) begin
        if (released_edges >= 0) released_edges++;
        if (raised_edges >= 0) raised_edges++;
    end

    int checks = 0;
    int failures = 0;

    // Every lane takes its code at the first edge after the release, since pd_n is low there.
    task automatic check_lanes(input string when);
        int edges;
        logic pd_n_expected, ready_expected;
        logic [3:0] trim_expected;
        #(SETTLE);
        for (int lane = 0; lane < LANES; lane++) begin
            edges = lane >= 64 ? released_edges : raised_edges;
            pd_n_expected = edges >= 2;
            ready_expected = edges >= 2 + READY_COUNT;
            trim_expected = released_edges >= 1 ? code_of(lane) : 4'b0000;
            checks++;
            if (pd_n[lane] !== pd_n_expected || ready[lane] !== ready_expected || trim[lane] !== trim_expected) begin
                failures++;
                if (failures <= SHOWN_FAILURES)
                    $display("FAIL at %0.3f ns: lane %0d (clk %b, en %b, rst_n %b at start) %s: pd_n %b, ready %b, trim %b, expected %b, %b and %b",
                             $realtime, lane, LEVELS[lane % 4], LEVELS[(lane / 4) % 4], LEVELS[(lane / 16) % 4], when,
                             pd_n[lane], ready[lane], trim[lane], pd_n_expected, ready_expected, trim_expected);
            end
        end
    endtask

    task automatic run_edges(input int count, input string when);
        repeat (count) begin
            @(posedge clk);
            check_lanes(when);
        end
    endtask

    initial begin
        // inputs held at their start levels, clock stopped
        #(3 * PERIOD + 100);

        // rst_n asserted with en and clk still at their start levels
        at_start = 1'b0;
        reset_asserted = 1'b1;
        check_lanes("rst_n asserted");
        #(PERIOD);
        check_lanes("one period into the reset, clock stopped");

        // clock starts during the reset
        clock_running = 1'b1;
        run_edges(4, "clock running in reset");

        // en to its release level, then rst_n released between edges
        #200;
        en_set = 1'b1;
        check_lanes("en at its release level in reset");
        @(posedge clk);
        #300;
        reset_asserted = 1'b0;
        released_edges = 0;
        check_lanes("rst_n released");
        run_edges(READY_COUNT + 6, "after the release");

        // en raised in the lanes released with en low
        #300;
        en_raised = 1'b1;
        raised_edges = 0;
        check_lanes("en raised");
        run_edges(READY_COUNT + 6, "after en rose");

        // reset again, then en and the clock unknown while it is held
        #300;
        reset_asserted = 1'b1;
        released_edges = -1;
        raised_edges = -1;
        check_lanes("rst_n asserted again");
        run_edges(2, "in the second reset");
        #100;
        en_unknown = 1'b1;
        check_lanes("en unknown in reset");
        run_edges(2, "en unknown in reset");
        #100;
        clock_unknown = 1'b1;
        check_lanes("clock unknown in reset");
        #(2 * PERIOD);
        clock_unknown = 1'b0;
        run_edges(2, "clock back in reset");
        #100;
        trim_in_unknown = 1'b1;
        check_lanes("trim_in unknown in reset");
        run_edges(2, "trim_in unknown in reset");

        $display("topal_seq_reset_tb: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
