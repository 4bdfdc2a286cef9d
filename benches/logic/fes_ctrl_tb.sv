// ----------------------------------------------------------------------
// fes_ctrl_tb.sv   self-checking bench of the test sequencer
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module fes_ctrl_tb;

    localparam int  HOLD        = 4;
    localparam int  WAKE_EDGES  = 2;
    localparam int  TEST_EDGES  = 3 * HOLD + 2;   // SHORT, STOP, STEP and the closing reset
    localparam int  STROBE_EDGE = 3;              // edges from a strobe's rise to SHORT
    localparam real PERIOD      = 10000.0;        // 100 kHz
    localparam real NEAR        = 1.0;            // ns from an edge in the boundary cases

    logic clk = 1'b0;
    logic pd  = 1'b1;
    logic tstb = 1'b0;
    logic rst, shrt, chen, busy;

    int failures = 0;
    int checks = 0;
    int pd_checks = 0;
    int sequences = 0;
    int busy_rises = 0;
    int seed = 12345;

    fes_ctrl #(.HOLD_PERIODS(HOLD)) dut (
        .clk(clk), .pd(pd), .tstb(tstb),
        .rst(rst), .shrt(shrt), .chen(chen), .busy(busy)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic real edge_time(int index);
        return PERIOD / 2 + index * PERIOD;
    endfunction

    function automatic int edges_so_far();
        return int'($floor(($realtime - PERIOD / 2) / PERIOD)) + 1;
    endfunction

    task automatic wait_until(real when);
        if (when > $realtime) #(when - $realtime);
    endtask

    task automatic wait_periods(int count);
        repeat (count) @(posedge clk);
    endtask

    // ------------------------------------------------------------------
    // Reference model of the operating rules
    // ------------------------------------------------------------------
    // A strobe starts a sequence only if it rises in normal mode, which
    // begins on the edge that ends a reset. SHORT then begins on the third
    // rising edge after the rise. A strobe that rises in power-down, the
    // reset or a sequence is ignored, whatever TSTB does afterwards.
    typedef enum {DOWN, RESET, NORMAL, TEST} mode_t;

    mode_t mode = DOWN;
    int    mode_edges = 0;     // edges since the reset or the sequence began
    int    strobe_wait = 0;    // edges until SHORT after a counted strobe
    int    taken = 0;
    int    ignored_reset = 0;
    int    ignored_test = 0;
    int    held_release = 0;

    always @(posedge pd) begin
        mode = DOWN;
        strobe_wait = 0;
    end

    always @(negedge pd) begin
        mode = RESET;
        mode_edges = 0;
        if (tstb) held_release = held_release + 1;
    end

    always @(posedge clk) begin
        if (!pd) begin
            case (mode)
                RESET: begin
                    mode_edges = mode_edges + 1;
                    if (mode_edges == WAKE_EDGES) mode = NORMAL;
                end
                NORMAL: begin
                    if (strobe_wait > 0) begin
                        strobe_wait = strobe_wait - 1;
                        if (strobe_wait == 0) begin
                            mode = TEST;
                            mode_edges = 0;
                            sequences = sequences + 1;
                        end
                    end
                end
                TEST: begin
                    mode_edges = mode_edges + 1;
                    if (mode_edges == TEST_EDGES) mode = NORMAL;
                end
                default: ;
            endcase
        end
    end

    always @(posedge tstb) begin
        if (!pd) begin
            case (mode)
                NORMAL:  if (strobe_wait == 0) begin
                             strobe_wait = STROBE_EDGE;
                             taken = taken + 1;
                         end
                RESET:   ignored_reset = ignored_reset + 1;
                TEST:    ignored_test = ignored_test + 1;
                default: ;
            endcase
        end
    end

    // rst, shrt, chen, busy
    function automatic logic [3:0] expected();
        case (mode)
            NORMAL: return 4'b0010;
            TEST:
                if (mode_edges < HOLD)          return 4'b0111;   // SHORT
                else if (mode_edges < 2 * HOLD) return 4'b0101;   // STOP
                else if (mode_edges < 3 * HOLD) return 4'b0001;   // STEP
                else                            return 4'b1111;   // closing reset
            default: return 4'b1111;                              // power-down and reset
        endcase
    endfunction

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------
    task automatic check(string where);
        checks = checks + 1;
        if ({rst, shrt, chen, busy} !== expected()) begin
            failures = failures + 1;
            if (failures <= 10)
                $display("FAIL at %t %s: rst shrt chen busy = %b%b%b%b, expected %b",
                         $realtime, where, rst, shrt, chen, busy, expected());
        end
    endtask

    // A quarter period after each edge every output is settled
    always @(posedge clk) begin
        #(PERIOD / 4);
        check("after an edge");
    end

    // PD sets every output at once, with no clock edge, and BUSY stays
    // high for as long as PD is
    always @(posedge pd) begin
        #1;
        pd_checks = pd_checks + 1;
        check("after PD rises");
    end

    always @(posedge busy) begin
        if (pd === 1'b0) busy_rises = busy_rises + 1;
    end

    task automatic count_sequences(string name, int rises, int wanted);
        if (rises != wanted) begin
            failures = failures + 1;
            $display("FAIL %s: BUSY rose %0d times with PD low, expected %0d", name, rises, wanted);
        end
    endtask

    // ------------------------------------------------------------------
    // Strobe at the end of the wake reset
    // ------------------------------------------------------------------
    // The release comes 1 ns after an edge (reset of two periods) or 1 ns
    // before one (one period). The strobe rises at 'offset' from the
    // rising edge numbered 'edge_index' after the release, or from the release itself
    // when 'edge_index' is 0.
    task automatic reset_case(string name, bit short_reset, int edge_index, real offset, bit starts);
        int  first;
        real release_time;
        real rise_time;
        int  rises_before;

        #(PERIOD * 0.3);
        pd = 1'b1;
        tstb = 1'b0;
        wait_periods(2);
        first = edges_so_far() + 2;
        release_time = short_reset ? edge_time(first) - NEAR : edge_time(first - 1) + NEAR;
        rise_time = (edge_index == 0) ? release_time + offset : edge_time(first + edge_index - 1) + offset;
        rises_before = busy_rises;

        fork
            begin wait_until(release_time); pd = 1'b0; end
            begin wait_until(rise_time);    tstb = 1'b1; end
        join
        wait_until(rise_time + 3 * PERIOD);
        tstb = 1'b0;
        wait_periods(TEST_EDGES + 8);
        count_sequences(name, busy_rises - rises_before, starts);
    endtask

    // ------------------------------------------------------------------
    // Second strobe during a sequence
    // ------------------------------------------------------------------
    // The first strobe starts SHORT on edge 'start'. The second rises at
    // 'offset' from that edge, after the first has been low two periods.
    task automatic sequence_case(string name, real offset, bit starts);
        int start;
        int rises_before;

        #(PERIOD * 0.3);
        pd = 1'b1;
        tstb = 1'b0;
        wait_periods(2);
        start = edges_so_far() + 2 + WAKE_EDGES + 1 + STROBE_EDGE;
        rises_before = busy_rises;

        wait_until(edge_time(start - 7) + NEAR);
        pd = 1'b0;
        wait_until(edge_time(start - STROBE_EDGE) + PERIOD / 2);
        tstb = 1'b1;
        wait_until(edge_time(start) - PERIOD / 2);
        tstb = 1'b0;
        wait_until(edge_time(start) + offset);
        tstb = 1'b1;
        wait_until(edge_time(start) + offset + 3 * PERIOD);
        tstb = 1'b0;
        wait_periods(2 * TEST_EDGES + 8);
        count_sequences(name, busy_rises - rises_before, 1 + starts);
    endtask

    // ------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------
    initial begin
        int high_time;
        int low_time;

        $timeformat(-6, 3, " us", 0);
        #(PERIOD * 1.3);

        // two-period reset
        reset_case("long reset, high at release",        0, 0, -PERIOD / 2,       0);
        reset_case("long reset, mid first period",       0, 0, PERIOD / 2,        0);
        reset_case("long reset, before first edge",      0, 1, -NEAR,             0);
        reset_case("long reset, after first edge",       0, 1, NEAR,              0);
        reset_case("long reset, mid second period",      0, 1, PERIOD / 2,        0);
        reset_case("long reset, before last edge",       0, 2, -NEAR,             0);
        reset_case("long reset, after last edge",        0, 2, NEAR,              1);
        reset_case("long reset, normal mode",            0, 2, PERIOD / 2,        1);
        reset_case("long reset, later in normal mode",   0, 3, PERIOD / 2,        1);

        // one-period reset
        reset_case("short reset, high at release",       1, 0, -PERIOD / 2,       0);
        reset_case("short reset, before first edge",     1, 0, NEAR / 2,          0);
        reset_case("short reset, after first edge",      1, 1, NEAR,              0);
        reset_case("short reset, 5 us after release",    1, 0, 5000.0,            0);
        reset_case("short reset, before last edge",      1, 2, -NEAR,             0);
        reset_case("short reset, after last edge",       1, 2, NEAR,              1);
        reset_case("short reset, normal mode",           1, 2, PERIOD / 2,        1);
        reset_case("short reset, later in normal mode",  1, 3, PERIOD / 2,        1);

        // strobe during a sequence, by edges after SHORT begins
        sequence_case("sequence, SHORT",                 1.5 * PERIOD,            0);
        sequence_case("sequence, first ns of STOP",      HOLD * PERIOD + NEAR,    0);
        sequence_case("sequence, STOP",                  5.5 * PERIOD,            0);
        sequence_case("sequence, last ns of STOP",       2 * HOLD * PERIOD - NEAR, 0);
        sequence_case("sequence, STEP",                  9.5 * PERIOD,            0);
        sequence_case("sequence, first ns of reset",     3 * HOLD * PERIOD + NEAR, 0);
        sequence_case("sequence, mid reset",             13.5 * PERIOD,           0);
        sequence_case("sequence, last ns of reset",      TEST_EDGES * PERIOD - NEAR, 0);
        sequence_case("sequence, first ns of normal",    TEST_EDGES * PERIOD + NEAR, 1);
        sequence_case("sequence, normal mode",           14.5 * PERIOD,           1);

        // random windows from a fixed seed, strobes held at least two
        // periods high and low, every fourth held high across the release
        pd = 1'b1;
        tstb = 1'b0;
        wait_periods(2);
        for (int window = 0; window < 40; window++) begin
            if (window % 4 == 3) tstb = 1'b1;

            #(PERIOD * (0.1 + 0.8 * ($urandom(seed) % 100) / 100.0));
            pd = 1'b0;
            wait_periods(2 + $urandom(seed) % 4);
            #(PERIOD * 0.2);
            tstb = 1'b0;
            wait_periods(2);
            repeat (1 + $urandom(seed) % 3) begin
                high_time = 2 + $urandom(seed) % 25;
                low_time  = 2 + $urandom(seed) % 20;
                #(PERIOD * 0.37);
                tstb = 1'b1;
                wait_periods(high_time);
                #(PERIOD * 0.41);
                tstb = 1'b0;
                wait_periods(low_time);
            end
            wait_periods(TEST_EDGES + 4);
            #(PERIOD * 0.3);
            pd = 1'b1;
            wait_periods(2);
        end

        // every kind of strobe must have occurred
        if (taken == 0 || ignored_reset == 0 || ignored_test == 0 || held_release == 0) begin
            failures = failures + 1;
            $display("FAIL coverage: taken %0d, in reset %0d, in sequence %0d, high at release %0d",
                     taken, ignored_reset, ignored_test, held_release);
        end

        $display("strobes_taken = %0d", taken);
        $display("strobes_in_reset = %0d", ignored_reset);
        $display("strobes_in_sequence = %0d", ignored_test);
        $display("strobes_high_at_release = %0d", held_release);
        $display("pd_checks = %0d", pd_checks);
        $display("checks = %0d", checks);
        $display("sequences = %0d", sequences);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
