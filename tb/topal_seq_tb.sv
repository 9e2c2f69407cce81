`timescale 1ns / 1ps

// Behavioural model of the sequencer, the reference of topal_seq_tb
module topal_seq_model #(
    parameter int READY_COUNT = 96
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [3:0] trim_in,
    output logic       pd_n,
    output logic       ready,
    output logic [3:0] trim
);

    logic first_stage;
    int   edges_released;

    task automatic clear;
        first_stage    = 1'b0;
        pd_n           = 1'b0;
        ready          = 1'b0;
        edges_released = 0;
    endtask

    // The clear acts on the level of en and rst_n, so a clock edge while either is low clears too.
    // Only rst_n reaches the trim code.
    always @(negedge en or negedge rst_n) begin
        if (!rst_n) trim = 4'b0000;
        clear();
    end

    // The code is taken at every clock edge that finds pd_n low, before pd_n moves.
    always @(posedge clk) begin
        if (rst_n && !pd_n) trim = trim_in;
        if (!en || !rst_n) begin
            clear();
        end else begin
            if (pd_n) edges_released++;
            ready       = pd_n && edges_released >= READY_COUNT;
            pd_n        = first_stage;
            first_stage = 1'b1;
        end
    end

endmodule


// Self-checking bench of topal_seq against topal_seq_model
module topal_seq_tb;

    localparam int PERIOD = 1000;          // ns, the 1 MHz clock
    localparam real SETTLE = 0.001;        // ns, one step of the precision
    localparam int DEFAULT_COUNT = 96;
    localparam int SHORT_COUNT = 5;
    localparam int LANES = 2;
    localparam int SHOWN_FAILURES = 40;
    localparam real WATCHDOG_PERIODS = 200000.0;

    // Clock edges fall on multiples of half a period, and the bench changes its inputs only off
    // that grid, so no input changes in the time step of a clock edge.
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic en = 1'b0;
    logic clock_running = 1'b1;
    logic [3:0] trim_in = 4'b1011;

    logic [LANES-1:0] pd_n, ready, model_pd_n, model_ready;
    logic [LANES-1:0][3:0] trim, model_trim;

    // lane 0 at the default count, lane 1 overridden
    topal_seq dut (
        .clk(clk), .rst_n(rst_n), .en(en), .trim_in(trim_in), .pd_n(pd_n[0]), .ready(ready[0]), .trim(trim[0])
    );
    topal_seq #(.READY_COUNT(SHORT_COUNT)) dut_short (
        .clk(clk), .rst_n(rst_n), .en(en), .trim_in(trim_in), .pd_n(pd_n[1]), .ready(ready[1]), .trim(trim[1])
    );
    topal_seq_model #(.READY_COUNT(DEFAULT_COUNT)) model (
        .clk(clk), .rst_n(rst_n), .en(en), .trim_in(trim_in), .pd_n(model_pd_n[0]), .ready(model_ready[0]),
        .trim(model_trim[0])
    );
    topal_seq_model #(.READY_COUNT(SHORT_COUNT)) model_short (
        .clk(clk), .rst_n(rst_n), .en(en), .trim_in(trim_in), .pd_n(model_pd_n[1]), .ready(model_ready[1]),
        .trim(model_trim[1])
    );

    function automatic int count_of(input int lane);
        return lane == 0 ? DEFAULT_COUNT : SHORT_COUNT;
    endfunction

    // clock, frozen at its level while clock_running is low
    initial forever begin
        #(PERIOD / 2);
        if (clock_running) clk = !clk;
    end

    // checks
    int checks = 0;
    int failures = 0;
    logic checking = 1'b0;

    task automatic check(input logic pass, input string what);
        checks++;
        if (pass !== 1'b1) begin
            failures++;
            if (failures <= SHOWN_FAILURES) $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    task automatic compare_outputs;
        for (int lane = 0; lane < LANES; lane++) begin
            check(pd_n[lane] === model_pd_n[lane],
                  $sformatf("lane %0d pd_n is %b, the model's is %b", lane, pd_n[lane], model_pd_n[lane]));
            check(ready[lane] === model_ready[lane],
                  $sformatf("lane %0d ready is %b, the model's is %b", lane, ready[lane], model_ready[lane]));
            check(trim[lane] === model_trim[lane],
                  $sformatf("lane %0d trim is %b, the model's is %b", lane, trim[lane], model_trim[lane]));
        end
    endtask

    // DUT against the model after every clock edge, input change and output change
    always @(posedge clk or negedge clk or en or rst_n or trim_in or pd_n or ready or trim) begin
        #(SETTLE);
        if (checking) compare_outputs();
    end

    // event times and edge counts
    int posedges = 0;
    int armed_edges = 0;
    realtime last_posedge_at = 0.0;
    realtime last_clear_at = 0.0;
    realtime last_reset_at = 0.0;
    logic [LANES-1:0] pd_n_at_edge;
    logic [3:0] trim_in_at_edge;
    int released_edges [LANES];
    int pd_n_rises [LANES];
    int ready_rises [LANES];

    // The outputs still hold their values from before the edge here, since the DUT's flops update later in the step.
    always @(posedge clk) begin
        posedges++;
        last_posedge_at = $realtime;
        pd_n_at_edge = pd_n;
        trim_in_at_edge = trim_in;
        if (en && rst_n) armed_edges++;
    end

    always @(negedge en or negedge rst_n) begin
        armed_edges = 0;
        last_clear_at = $realtime;
    end

    always @(negedge rst_n) last_reset_at = $realtime;

    // Each output edge is checked on its own, apart from the model: a rise comes on a clock
    // edge after the expected number of edges, and a fall in the time step of en or rst_n falling.
    for (genvar lane = 0; lane < LANES; lane++) begin : monitor
        always @(posedge clk) if (pd_n[lane] === 1'b1) released_edges[lane]++;

        always @(posedge pd_n[lane]) begin
            released_edges[lane] = 0;
            pd_n_rises[lane]++;
            if (checking) begin
                check($realtime == last_posedge_at, $sformatf("lane %0d pd_n rose away from a clock edge", lane));
                check(armed_edges == 2, $sformatf("lane %0d pd_n rose on edge %0d after en and rst_n were high, not 2",
                                                  lane, armed_edges));
            end
        end

        always @(posedge ready[lane]) begin
            ready_rises[lane]++;
            if (checking) begin
                check($realtime == last_posedge_at, $sformatf("lane %0d ready rose away from a clock edge", lane));
                check(released_edges[lane] == count_of(lane),
                      $sformatf("lane %0d ready rose %0d edges after pd_n, not %0d",
                                lane, released_edges[lane], count_of(lane)));
            end
        end

        always @(negedge pd_n[lane]) if (checking)
            check($realtime == last_clear_at, $sformatf("lane %0d pd_n fell apart from en or rst_n (last fell at %0.3f ns)",
                                                        lane, last_clear_at));

        always @(negedge ready[lane]) if (checking)
            check($realtime == last_clear_at, $sformatf("lane %0d ready fell apart from en or rst_n (last fell at %0.3f ns)",
                                                        lane, last_clear_at));

        // trim moves only on an edge that found pd_n low, or to 0000 as rst_n falls
        always @(trim[lane]) if (checking)
            check(($realtime == last_posedge_at && pd_n_at_edge[lane] === 1'b0)
                  || ($realtime == last_reset_at && trim[lane] === 4'b0000),
                  $sformatf("lane %0d trim moved to %b with no edge that found pd_n low and no reset", lane, trim[lane]));

        always @(posedge pd_n[lane]) begin
            #(SETTLE);
            if (checking)
                check(trim[lane] === trim_in_at_edge,
                      $sformatf("lane %0d trim is %b as pd_n rises, the code at that edge was %b",
                                lane, trim[lane], trim_in_at_edge));
        end
    end

    // bench functions
    function automatic int phase_of(input int index);
        case (index % 4)
            0: return 1;
            1: return 250;
            2: return 650;
            default: return 850;
        endcase
    endfunction

    // en raised just after an edge, then the given number of edges, ending off the clock grid
    task automatic raise_en_and_count(input int edges);
        @(posedge clk);
        #100;
        en = 1'b1;
        repeat (edges) @(posedge clk);
        #(phase_of(edges));
    endtask

    task automatic expect_low(input string when);
        #(SETTLE);
        for (int lane = 0; lane < LANES; lane++)
            check(pd_n[lane] === 1'b0 && ready[lane] === 1'b0,
                  $sformatf("lane %0d %s: pd_n %b, ready %b, both must be 0", lane, when, pd_n[lane], ready[lane]));
    endtask

    task automatic expect_state(input int lane, input logic pd_n_expected, input logic ready_expected,
                                input string when);
        #(SETTLE);
        check(pd_n[lane] === pd_n_expected && ready[lane] === ready_expected,
              $sformatf("lane %0d %s: pd_n %b, ready %b, expected %b and %b",
                        lane, when, pd_n[lane], ready[lane], pd_n_expected, ready_expected));
    endtask

    // trim_in set between edges, like every other input
    task automatic set_trim_in(input logic [3:0] code);
        @(posedge clk);
        #200;
        trim_in = code;
    endtask

    task automatic expect_trim(input logic [3:0] code, input string when);
        #(SETTLE);
        for (int lane = 0; lane < LANES; lane++)
            check(trim[lane] === code, $sformatf("lane %0d %s: trim %b, expected %b", lane, when, trim[lane], code));
    endtask

    task automatic power_down;
        en = 1'b0;
        repeat (3) @(posedge clk);
    endtask

    // en rising, ready exactly READY_COUNT edges after pd_n
    task automatic case_wake;
        int pd_n_before, ready_before;
        for (int index = 0; index < 4; index++) begin
            @(posedge clk);
            #(phase_of(index));
            pd_n_before = pd_n_rises[0];
            ready_before = ready_rises[0];
            en = 1'b1;

            @(posedge clk);
            expect_state(0, 1'b0, 1'b0, "one edge after en rose");
            @(posedge clk);
            expect_state(0, 1'b1, 1'b0, "two edges after en rose");
            repeat (DEFAULT_COUNT - 1) @(posedge clk);
            expect_state(0, 1'b1, 1'b0, "one edge before the count ends");
            @(posedge clk);
            expect_state(0, 1'b1, 1'b1, "at the end of the count");
            check(pd_n_rises[0] == pd_n_before + 1 && ready_rises[0] == ready_before + 1,
                  "pd_n and ready must each rise once in a wake-up");

            repeat (5) @(posedge clk);
            expect_state(0, 1'b1, 1'b1, "five edges after ready");
            power_down();
        end
    endtask

    // en falling at every edge of the synchroniser and the count
    task automatic case_fall_in_count;
        for (int edges = 0; edges <= DEFAULT_COUNT + 4; edges++) begin
            raise_en_and_count(edges);
            en = 1'b0;
            expect_low($sformatf("en fell %0d edges after it rose", edges));
            repeat (2) @(posedge clk);
            expect_low("two edges after en fell");
        end
    endtask

    // en pulses shorter than a period, between edges and across them
    task automatic pulse(input int rise_phase, input int width, input int expected_rises, input string what);
        int rises_before [LANES];
        @(posedge clk);
        for (int lane = 0; lane < LANES; lane++) rises_before[lane] = pd_n_rises[lane];
        #(rise_phase);
        en = 1'b1;
        #(width);
        en = 1'b0;
        expect_low($sformatf("%s, after it fell", what));
        repeat (3) @(posedge clk);
        expect_low($sformatf("%s, three edges later", what));
        for (int lane = 0; lane < LANES; lane++)
            check(pd_n_rises[lane] - rises_before[lane] == expected_rises,
                  $sformatf("lane %0d pd_n rose %0d times for %s, not %0d",
                            lane, pd_n_rises[lane] - rises_before[lane], what, expected_rises));
    endtask

    integer pulse_seed = 1217;

    task automatic case_short_pulse;
        int rise_phase, width;
        pulse(100, 300, 0, "a pulse in the high phase");
        pulse(600, 300, 0, "a pulse in the low phase");
        pulse(998, 1, 0, "a 1 ns pulse");
        pulse(999, 2, 0, "a 2 ns pulse across an edge");
        pulse(700, 400, 0, "a 400 ns pulse across an edge");
        pulse(100, 999, 0, "a 999 ns pulse across an edge");
        pulse(700, 1400, 1, "a pulse across two edges");

        // random pulses, fixed seed
        repeat (300) begin
            rise_phase = 1 + $unsigned($random(pulse_seed)) % 999;
            if (rise_phase == 500) rise_phase++;
            width = 1 + $unsigned($random(pulse_seed)) % 999;
            if ((rise_phase + width) % 500 == 0) width++;
            pulse(rise_phase, width, 0, "a random pulse under a period");
        end
    endtask

    // en toggled inside the count, which starts again from zero
    task automatic toggle_and_restart(input int edges_in, input int low_time);
        @(posedge clk);
        #100;
        en = 1'b1;
        repeat (2 + edges_in) @(posedge clk);
        #300;
        en = 1'b0;
        #(low_time);
        en = 1'b1;

        repeat (2) @(posedge clk);
        expect_state(0, 1'b1, 1'b0, $sformatf("pd_n two edges after en rose again (%0d edges in)", edges_in));
        repeat (DEFAULT_COUNT - 1) @(posedge clk);
        expect_state(0, 1'b1, 1'b0, $sformatf("one edge before the restarted count ends (%0d edges in)", edges_in));
        @(posedge clk);
        expect_state(0, 1'b1, 1'b1, $sformatf("at the end of the restarted count (%0d edges in)", edges_in));
        power_down();
    endtask

    task automatic case_restart;
        toggle_and_restart(0, 50);
        toggle_and_restart(1, 50);
        toggle_and_restart(SHORT_COUNT - 1, 50);
        toggle_and_restart(SHORT_COUNT, 1000);
        toggle_and_restart(DEFAULT_COUNT / 2, 50);
        toggle_and_restart(DEFAULT_COUNT / 2, 1000);
        toggle_and_restart(DEFAULT_COUNT - 1, 50);
        toggle_and_restart(DEFAULT_COUNT - 1, 2300);
    endtask

    // The system may stop the clock right after en falls (or during a reset), and the
    // outputs must still fall at once and stay low with no edge at all.
    task automatic stop_clock_and_clear(input int edges, input bit clock_high, input bit by_reset);
        int posedges_before;
        string action, level, what;
        if (by_reset) action = "rst_n asserted";
        else action = "en fell";
        if (clock_high) level = "high";
        else level = "low";
        what = $sformatf("%s %0d edges after en rose, clock stopped %s", action, edges, level);

        @(posedge clk);
        #100;
        en = 1'b1;
        repeat (edges) @(posedge clk);
        #(clock_high ? 300 : 700);
        if (by_reset) rst_n = 1'b0;
        else en = 1'b0;
        clock_running = 1'b0;
        posedges_before = posedges;
        expect_low(what);

        #(20 * PERIOD);
        check(posedges == posedges_before, "the bench clock did not stop");
        expect_low({what, ", 20 periods later"});

        en = 1'b0;
        #100;
        rst_n = 1'b1;
        clock_running = 1'b1;
        repeat (3) @(posedge clk);
        expect_low({what, ", clock running again with en low"});
    endtask

    task automatic case_clock_stopped;
        for (int by_reset = 0; by_reset < 2; by_reset++)
            for (int clock_high = 0; clock_high < 2; clock_high++) begin
                stop_clock_and_clear(1, clock_high, by_reset);
                stop_clock_and_clear(2, clock_high, by_reset);
                stop_clock_and_clear(12, clock_high, by_reset);
                stop_clock_and_clear(2 + DEFAULT_COUNT + 3, clock_high, by_reset);
            end
    endtask

    // rst_n asserted at every edge of the synchroniser and the count, released with en high or low
    task automatic case_reset;
        for (int edges = 0; edges <= DEFAULT_COUNT + 4; edges++) begin
            raise_en_and_count(edges);
            rst_n = 1'b0;
            expect_low($sformatf("rst_n asserted %0d edges after en rose", edges));
            repeat (edges % 3) @(posedge clk);
            #200;
            expect_low("during the reset");

            if (edges % 2) begin
                rst_n = 1'b1;
                repeat (2) @(posedge clk);
                expect_state(0, 1'b1, 1'b0, "two edges after rst_n was released with en high");
                repeat (DEFAULT_COUNT - 1) @(posedge clk);
                expect_state(0, 1'b1, 1'b0, "one edge before the count after the reset ends");
                @(posedge clk);
                expect_state(0, 1'b1, 1'b1, "at the end of the count after the reset");
            end else begin
                en = 1'b0;
                #100;
                rst_n = 1'b1;
                repeat (3) @(posedge clk);
                expect_low("three edges after rst_n was released with en low");
            end
            power_down();
        end
    endtask

    // the overridden count on its own
    task automatic case_short_count;
        @(posedge clk);
        #400;
        en = 1'b1;
        repeat (2 + SHORT_COUNT - 1) @(posedge clk);
        expect_state(1, 1'b1, 1'b0, "one edge before the short count ends");
        expect_state(0, 1'b1, 1'b0, "default lane at the same edge");
        @(posedge clk);
        expect_state(1, 1'b1, 1'b1, "at the end of the short count");
        expect_state(0, 1'b1, 1'b0, "default lane at the end of the short count");
        power_down();
    endtask

    // trim_in changed some edges after en rose and again after ready, while trim holds
    task automatic trim_change_while_on(input int edges, input logic [3:0] code, input logic [3:0] other);
        string what;
        what = $sformatf("trim_in changed %0d edges after en rose", edges);
        set_trim_in(code);
        raise_en_and_count(edges);
        expect_trim(code, {what, ", before the change"});
        trim_in = other;
        expect_trim(code, {what, ", at the change"});

        while (ready[0] !== 1'b1) begin
            @(posedge clk);
            expect_trim(code, {what, ", in the count"});
        end
        expect_trim(code, {what, ", as ready rose"});
        repeat (5) @(posedge clk);
        #300;
        expect_trim(code, {what, ", five edges after ready"});
        trim_in = code ^ 4'b1000;
        repeat (5) @(posedge clk);
        #300;
        expect_trim(code, {what, ", a second change after ready"});

        // the next edge with pd_n low takes the new code
        en = 1'b0;
        expect_trim(code, {what, ", en fell"});
        @(posedge clk);
        expect_trim(code ^ 4'b1000, {what, ", first edge after en fell"});
        power_down();
    endtask

    // trim_in stepped at every edge of the count and after ready
    task automatic trim_stepped_while_on(input logic [3:0] code);
        set_trim_in(code);
        raise_en_and_count(2);
        expect_trim(code, "trim_in stepped, pd_n high");
        for (int edges = 0; edges < DEFAULT_COUNT + 8; edges++) begin
            trim_in = trim_in + 4'd1;
            @(posedge clk);
            #(phase_of(edges));
            expect_trim(code, $sformatf("trim_in stepped, %0d edges after pd_n rose", edges + 1));
        end
        expect_state(0, 1'b1, 1'b1, "trim_in stepped, after the count");
        power_down();
    endtask

    // trim_in changed between en rising and pd_n rising: the edge that raises pd_n takes it
    task automatic trim_change_in_sync(input logic [3:0] code, input logic [3:0] other);
        set_trim_in(code);
        raise_en_and_count(1);
        trim_in = other;
        @(posedge clk);
        expect_state(0, 1'b1, 1'b0, "trim_in changed after the first synchroniser edge, pd_n");
        expect_trim(other, "trim_in changed after the first synchroniser edge");
        power_down();
    endtask

    task automatic case_trim_while_on;
        trim_change_while_on(2, 4'b0111, 4'b1000);
        trim_change_while_on(3, 4'b1000, 4'b0111);
        trim_change_while_on(2 + SHORT_COUNT, 4'b0001, 4'b1111);
        trim_change_while_on(DEFAULT_COUNT / 2, 4'b1111, 4'b0000);
        trim_change_while_on(2 + DEFAULT_COUNT - 1, 4'b0101, 4'b1010);
        trim_change_while_on(2 + DEFAULT_COUNT, 4'b1010, 4'b0101);
        trim_change_while_on(2 + DEFAULT_COUNT + 3, 4'b0011, 4'b1100);
        trim_stepped_while_on(4'b0000);
        trim_stepped_while_on(4'b1001);
        trim_change_in_sync(4'b0110, 4'b1001);
        trim_change_in_sync(4'b1001, 4'b0110);
    endtask

    // The clock stops in sleep and trim_in moves before en rises. The code present when en rises
    // must be the one used, whether the clock starts again before or after en.
    task automatic trim_change_in_sleep(input bit clock_high, input bit clock_first);
        string what;
        what = $sformatf("trim_in changed in sleep, clock stopped %s, started %s en",
                         clock_high ? "high" : "low", clock_first ? "before" : "after");
        set_trim_in(4'b0100);
        raise_en_and_count(2 + DEFAULT_COUNT + 2);
        expect_state(0, 1'b1, 1'b1, {what, ", awake"});

        @(posedge clk);
        #(clock_high ? 300 : 700);
        en = 1'b0;
        clock_running = 1'b0;
        expect_low({what, ", en fell"});
        expect_trim(4'b0100, {what, ", en fell"});
        #(3 * PERIOD);
        trim_in = 4'b1100;
        #(2 * PERIOD);
        expect_trim(4'b0100, {what, ", no edge since the change"});
        trim_in = 4'b1110;
        #(2 * PERIOD);

        if (clock_first) begin
            clock_running = 1'b1;
            @(posedge clk);
            #300;
            expect_trim(4'b1110, {what, ", one edge with en low"});
            en = 1'b1;
        end else begin
            en = 1'b1;
            #(2 * PERIOD);
            expect_low({what, ", en high with the clock stopped"});
            expect_trim(4'b0100, {what, ", en high with the clock stopped"});
            clock_running = 1'b1;
        end

        repeat (2) @(posedge clk);
        expect_state(0, 1'b1, 1'b0, {what, ", two edges after the wake"});
        expect_trim(4'b1110, {what, ", two edges after the wake"});
        #300;
        trim_in = 4'b0010;
        repeat (DEFAULT_COUNT + 2) @(posedge clk);
        expect_trim(4'b1110, {what, ", after ready"});
        power_down();
    endtask

    task automatic case_trim_in_sleep;
        for (int clock_high = 0; clock_high < 2; clock_high++)
            for (int clock_first = 0; clock_first < 2; clock_first++)
                trim_change_in_sleep(clock_high, clock_first);
    endtask

    // rst_n sets trim to 0000 at once and holds it while asserted, with the clock running or stopped
    task automatic trim_reset(input int edges, input bit clock_stopped);
        string what;
        what = $sformatf("rst_n asserted %0d edges after en rose, clock %s",
                         edges, clock_stopped ? "stopped" : "running");
        set_trim_in(4'b1101);
        raise_en_and_count(edges);
        rst_n = 1'b0;
        if (clock_stopped) clock_running = 1'b0;
        expect_low(what);
        expect_trim(4'b0000, what);
        #(3 * PERIOD);
        expect_trim(4'b0000, {what, ", three periods later"});

        rst_n = 1'b1;
        clock_running = 1'b1;
        expect_trim(4'b0000, {what, ", released"});
        repeat (2) @(posedge clk);
        expect_state(0, 1'b1, 1'b0, {what, ", two edges after the release"});
        expect_trim(4'b1101, {what, ", two edges after the release"});
        power_down();
    endtask

    task automatic case_trim_reset;
        for (int clock_stopped = 0; clock_stopped < 2; clock_stopped++) begin
            trim_reset(0, clock_stopped);
            trim_reset(1, clock_stopped);
            trim_reset(2, clock_stopped);
            trim_reset(2 + DEFAULT_COUNT / 2, clock_stopped);
            trim_reset(2 + DEFAULT_COUNT + 3, clock_stopped);
        end
    endtask

    // random en, rst_n, trim_in and clock stops, fixed seed, checked against the model
    integer random_seed = 4099;

    task automatic random_wait(input int longest);
        int delay;
        delay = 1 + $unsigned($random(random_seed)) % longest;
        if (($time + delay) % (PERIOD / 2) == 0) delay++;
        #(delay);
    endtask

    task automatic case_random;
        @(posedge clk);
        repeat (3000) begin
            random_wait(1500);
            case ($unsigned($random(random_seed)) % 8)
                0, 1, 2, 3: en = !en;
                4: begin
                    rst_n = 1'b0;
                    random_wait(1500);
                    rst_n = 1'b1;
                end
                5: begin
                    clock_running = 1'b0;
                    random_wait(4000);
                    clock_running = 1'b1;
                end
                6: trim_in = 4'($random(random_seed));
                default: ;
            endcase
        end
        power_down();
    endtask

    initial begin
        #(WATCHDOG_PERIODS * PERIOD);
        $display("topal_seq_tb: still running after %0.0f clock periods", WATCHDOG_PERIODS);
        $fatal(1);
    end

    initial begin
        // power-on reset
        #250;
        rst_n = 1'b0;
        #1000;
        rst_n = 1'b1;
        #100;
        checking = 1'b1;
        compare_outputs();
        expect_trim(4'b0000, "after the power-on reset");

        case_wake();
        case_fall_in_count();
        case_short_pulse();
        case_restart();
        case_clock_stopped();
        case_reset();
        case_short_count();
        case_trim_while_on();
        case_trim_in_sleep();
        case_trim_reset();
        case_random();

        $display("topal_seq_tb: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
