// ----------------------------------------------------------------------
// fes_ctrl_state_tb.sv   recovery from every register pattern
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module fes_ctrl_state_tb;

    localparam real PERIOD     = 10000.0;
    localparam int  CODES      = 8;
    localparam int  HOLD       = 4;
    localparam int  RRL_EDGES  = 2;
    localparam int  BOUND      = 14;    // CLK periods to NORMAL with PD low, no sequence
    localparam int  SEQ_BOUND  = 16;    // the same when one sequence runs
    localparam int  RUN_EDGES  = SEQ_BOUND + RRL_EDGES + 16;
    localparam int  PATTERNS   = 32;    // strobe_sync, strobe_last, sample_normal, rrlen
    localparam int  WAKE       = 0;
    localparam int  NORMAL     = 1;
    localparam int  SHORT      = 2;
    localparam int  STOP       = 3;
    localparam int  STEP       = 4;

    // rst, shrt, chen, busy, rrlen
    localparam logic [4:0] RESET_LEVELS  = 5'b11110;
    localparam logic [4:0] NORMAL_LEVELS = 5'b00100;
    localparam logic [4:0] RRL_LEVELS    = 5'b00101;
    localparam logic [4:0] SHORT_LEVELS  = 5'b01110;
    localparam logic [4:0] STOP_LEVELS   = 5'b01010;
    localparam logic [4:0] STEP_LEVELS   = 5'b00010;

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic tstb = 1'b0;
    logic rst, shrt, chen, busy, rrlen;

    int failures = 0;
    int cases = 0;
    int longest = 0;
    int started_cases = 0;
    int most_sequences = 0;
    int counts;

    fes_ctrl dut (
        .clk(clk), .pd(pd), .tstb(tstb),
        .rst(rst), .shrt(shrt), .chen(chen), .busy(busy), .rrlen(rrlen)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(string message);
        failures = failures + 1;
        if (failures <= 20) $display("FAIL at %t %s", $realtime, message);
    endtask

    function automatic logic [4:0] outputs();
        return {rst, shrt, chen, busy, rrlen};
    endfunction

    task automatic expect_levels(logic [4:0] wanted, string message);
        if (outputs() !== wanted)
            fail($sformatf("%s: rst shrt chen busy rrlen = %b, expected %b", message, outputs(), wanted));
    endtask

    function automatic logic [4:0] state_levels(logic [2:0] code);
        case (code)
            NORMAL:  return NORMAL_LEVELS;
            SHORT:   return SHORT_LEVELS;
            STOP:    return STOP_LEVELS;
            STEP:    return STEP_LEVELS;
            default: return RESET_LEVELS;
        endcase
    endfunction

    function automatic string pattern_name(int code, int count, int pattern);
        return $sformatf("state %0d count %0d sync %b last %b tag %b rrlen %b", code, count,
                         pattern[4:3], pattern[2], pattern[1], pattern[0]);
    endfunction

    // Deposit a quarter period after an edge with PD low. The outputs go
    // against their reset levels, so that the reset must set them, and
    // rrlen takes the pattern's value.
    task automatic deposit(int code, int count, int pattern);
        @(posedge clk);
        #(PERIOD / 4);
        dut.state = code[2:0];
        dut.count = count;
        dut.strobe_sync   = pattern[4:3];
        dut.strobe_last   = pattern[2];
        dut.sample_normal = pattern[1];
        {dut.rst, dut.shrt, dut.chen, dut.busy} = ~RESET_LEVELS[4:1];
        dut.rrlen = pattern[0];
    endtask

    task automatic back_to_normal();
        pd = 1'b1;
        #(PERIOD * 1.6);
        pd = 1'b0;
        repeat (3) @(posedge clk);
    endtask

    // ------------------------------------------------------------------
    // PD high then low: the wake reset, normal mode after two edges and
    // RRLEN two edges later
    // ------------------------------------------------------------------
    // The release comes 1 ns after an edge, 1 ns before one, or ends a
    // PD pulse of 0.3 periods that spans no edge at all.
    task automatic power_down_case(int code, int count, int pattern, int release_kind);
        string name;

        name = $sformatf("%s release %0d", pattern_name(code, count, pattern), release_kind);
        deposit(code, count, pattern);
        cases = cases + 1;

        if (release_kind == 2) begin
            #(PERIOD * 0.1);
            pd = 1'b1;
            #1;
            expect_levels(RESET_LEVELS, {name, ", PD high"});
            #(PERIOD * 0.3 - 1);
            pd = 1'b0;
        end else begin
            #(PERIOD * 0.25);
            pd = 1'b1;
            #1;
            expect_levels(RESET_LEVELS, {name, ", PD high"});
            @(posedge clk);
            #(PERIOD / 4);
            expect_levels(RESET_LEVELS, {name, ", PD high across an edge"});
            if (release_kind == 0) begin
                @(posedge clk);
                #1;
            end else begin
                #(PERIOD * 0.75 - 1);
            end
            pd = 1'b0;
        end

        #0.5;
        expect_levels(RESET_LEVELS, {name, ", at release"});
        @(posedge clk);
        #(PERIOD / 4);
        expect_levels(RESET_LEVELS, {name, ", first edge"});
        @(posedge clk);
        #(PERIOD / 4);
        expect_levels(NORMAL_LEVELS, {name, ", second edge"});
        if (dut.state !== NORMAL) fail({name, ": state after two edges is not NORMAL"});
        for (int edges = 1; edges <= 3; edges++) begin
            @(posedge clk);
            #(PERIOD / 4);
            expect_levels(edges < RRL_EDGES ? NORMAL_LEVELS : RRL_LEVELS,
                          $sformatf("%s, normal mode edge %0d", name, edges));
        end
    endtask

    // ------------------------------------------------------------------
    // PD low: at most one sequence, then NORMAL through WAKE
    // ------------------------------------------------------------------
    // Every flop can power up at any value, so a pattern that holds a
    // strobe rise in the synchroniser may run one sequence with TSTB low.
    task automatic return_case(int code, int count, int pattern);
        string      name;
        logic [2:0] previous;
        logic [2:0] now;
        int         reached;
        int         sequences;
        int         started;
        int         normal_edges;
        bit         from_wake;

        name = {pattern_name(code, count, pattern), ", PD low"};
        deposit(code, count, pattern);
        cases = cases + 1;
        previous = code[2:0];
        reached = 0;
        sequences = (code == SHORT || code == STOP || code == STEP) ? 1 : 0;
        started = 0;
        normal_edges = (code == NORMAL) ? 1 : 0;
        from_wake = 1'b0;

        for (int edges = 1; edges <= RUN_EDGES; edges++) begin
            @(posedge clk);
            #(PERIOD / 4);
            now = dut.state;
            if ((^outputs()) === 1'bx)
                fail($sformatf("%s, edge %0d: rst shrt chen busy rrlen = %b", name, edges, outputs()));
            if (now === SHORT && previous !== SHORT) begin
                sequences = sequences + 1;
                started = started + 1;
            end

            if (now === NORMAL) begin
                normal_edges = normal_edges + 1;
                if (previous !== NORMAL) begin
                    reached = edges;
                    from_wake = (previous === WAKE);
                    if (!from_wake)
                        fail($sformatf("%s: reached NORMAL from state %0d, not WAKE", name, previous));
                end
                // RRLEN rises RRL_EDGES edges after a wake reset, or
                // within as many of a deposit in NORMAL
                if (normal_edges > RRL_EDGES)
                    expect_levels(RRL_LEVELS, $sformatf("%s, normal mode edge %0d", name, edges));
                else if (from_wake)
                    expect_levels(NORMAL_LEVELS, $sformatf("%s, normal mode edge %0d", name, edges));
                else if (outputs() !== NORMAL_LEVELS && outputs() !== RRL_LEVELS)
                    fail($sformatf("%s, edge %0d: rst shrt chen busy rrlen = %b in NORMAL",
                                   name, edges, outputs()));
            end else begin
                normal_edges = 0;
                expect_levels(state_levels(now), $sformatf("%s, state %0d at edge %0d", name, now, edges));
            end
            previous = now;
        end

        // NORMAL must hold at the end with the strobe low
        if (previous !== NORMAL) fail({name, ": not in NORMAL at the end"});
        else if (normal_edges < RUN_EDGES - SEQ_BOUND)
            fail($sformatf("%s: NORMAL reached after %0d edges", name, RUN_EDGES - normal_edges + 1));
        if (sequences > 1) fail($sformatf("%s: %0d sequences", name, sequences));
        if (sequences > most_sequences) most_sequences = sequences;
        if (started > 0) started_cases = started_cases + 1;
        if (sequences == 0 && code != NORMAL && reached > BOUND)
            fail($sformatf("%s: NORMAL after %0d edges with no sequence", name, reached));
        if (reached > SEQ_BOUND) fail($sformatf("%s: NORMAL after %0d edges", name, reached));
        if (reached > longest) longest = reached;
    endtask

    initial begin
        $timeformat(-6, 3, " us", 0);
        counts = 1 << $bits(dut.count);
        #(PERIOD * 1.3);
        pd = 1'b0;
        repeat (3) @(posedge clk);

        for (int code = 0; code < CODES; code++)
            for (int count = 0; count < counts; count++)
                for (int pattern = 0; pattern < PATTERNS; pattern++)
                    for (int release_kind = 0; release_kind < 3; release_kind++)
                        power_down_case(code, count, pattern, release_kind);

        for (int code = 0; code < CODES; code++)
            for (int count = 0; count < counts; count++)
                for (int pattern = 0; pattern < PATTERNS; pattern++) begin
                    back_to_normal();
                    return_case(code, count, pattern);
                end

        $display("state_cases = %0d", cases);
        $display("return_periods_max = %0d", longest);
        $display("power_up_sequence_starts = %0d", started_cases);
        $display("power_up_sequences_max = %0d", most_sequences);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
