// ----------------------------------------------------------------------
// fes_ctrl_gate_tb.sv   recovery and test sequences on the gate netlist
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module fes_ctrl_gate_tb;

    localparam real PERIOD = 10000.0;   // 100 kHz
    localparam real NEAR   = 1.0;       // ns from an edge at a PD release
    localparam int  CODES  = 8;
    localparam int  BOUND  = 14;        // CLK periods to NORMAL with PD low
    localparam int  HOLD      = 4;
    localparam int  RRL_EDGES = 2;
    localparam int  NORMAL    = 1;
    localparam int  WAKE      = 0;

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
    wire  rst, shrt, chen, busy, rrlen;

    int failures = 0;
    int cases = 0;
    int longest = 0;

    fes_ctrl dut (
        .clk(clk), .pd(pd), .tstb(tstb),
        .rst(rst), .shrt(shrt), .chen(chen), .busy(busy), .rrlen(rrlen)
    );

    `include "gate_flops.vh"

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

    // Levels on the given edge of normal mode, counted from 1 at the edge
    // that ends a wake reset
    function automatic logic [4:0] normal_levels(int edges);
        return (edges > RRL_EDGES) ? RRL_LEVELS : NORMAL_LEVELS;
    endfunction

    // Outputs are read a quarter period after each rising edge
    task automatic next_edge();
        @(posedge clk);
        #(PERIOD / 4);
    endtask

    // ------------------------------------------------------------------
    // Load a state and count on one edge
    // ------------------------------------------------------------------
    // The flops' internal D is forced across one edge and released a
    // quarter period later, so the netlist's own logic drives every later
    // edge. The other registers take their normal next values on that edge.
    task automatic load(int code, int count, string name);
        next_edge();
        force_flops(code[2:0], count);
        next_edge();
        release_flops();
        if (gate_state() !== code[2:0])
            fail($sformatf("%s: state %b after loading", name, gate_state()));
    endtask

    task automatic power_up();
        pd = 1'b1;
        tstb = 1'b0;
        #(PERIOD * 1.6);
        pd = 1'b0;
        repeat (5) next_edge();
        expect_levels(RRL_LEVELS, "normal mode after power-up");
    endtask

    // ------------------------------------------------------------------
    // PD high then low: the wake reset and normal mode after two edges
    // ------------------------------------------------------------------
    // The release comes 1 ns after an edge, 1 ns before one, or mid-period.
    task automatic power_down_case(int code, int count, int release_kind);
        string name;

        name = $sformatf("state %0d count %0d release %0d", code, count, release_kind);
        load(code, count, name);
        cases = cases + 1;

        #(PERIOD * 0.25);
        pd = 1'b1;
        #1;
        expect_levels(RESET_LEVELS, {name, ", PD high"});
        next_edge();
        expect_levels(RESET_LEVELS, {name, ", PD high across an edge"});
        case (release_kind)
            0:       begin @(posedge clk); #(NEAR); end
            1:       #(PERIOD * 0.75 - NEAR);
            default: #(PERIOD * 0.25);
        endcase
        pd = 1'b0;

        #0.5;
        expect_levels(RESET_LEVELS, {name, ", at release"});
        next_edge();
        expect_levels(RESET_LEVELS, {name, ", first edge"});
        next_edge();
        expect_levels(NORMAL_LEVELS, {name, ", second edge"});
        if (gate_state() !== NORMAL) fail({name, ": state after two edges is not NORMAL"});
        for (int edges = 2; edges <= 4; edges++) begin
            next_edge();
            expect_levels(normal_levels(edges), $sformatf("%s, normal mode edge %0d", name, edges));
        end
    endtask

    // ------------------------------------------------------------------
    // PD low: every state reaches NORMAL through the wake reset
    // ------------------------------------------------------------------
    task automatic return_case(int code, int count);
        string      name;
        logic [2:0] previous;
        int         reached;
        bit         wake_seen;
        int         normal_edges;

        name = $sformatf("state %0d count %0d, PD low", code, count);
        load(code, count, name);
        cases = cases + 1;
        previous = code[2:0];
        reached = 0;
        wake_seen = (code == WAKE);

        for (int edges = 1; edges <= BOUND + 4 && reached == 0; edges++) begin
            next_edge();
            if ((^outputs()) === 1'bx)
                fail($sformatf("%s: rst shrt chen busy rrlen = %b", name, outputs()));
            if (gate_state() !== NORMAL && rrlen !== 1'b0) fail({name, ": RRLEN high outside NORMAL"});
            if (gate_state() === WAKE) begin
                wake_seen = 1'b1;
                expect_levels(RESET_LEVELS, {name, ", WAKE"});
            end
            if (gate_state() === NORMAL) begin
                reached = edges;
                if (code == NORMAL) begin
                    if (previous !== NORMAL) fail({name, ": left NORMAL"});
                end else if (previous !== WAKE || !wake_seen) begin
                    fail($sformatf("%s: reached NORMAL from state %0d, not WAKE", name, previous));
                end
                if ({rst, shrt, chen, busy} !== NORMAL_LEVELS[4:1])
                    fail($sformatf("%s, NORMAL: rst shrt chen busy rrlen = %b", name, outputs()));
                if (code != NORMAL) expect_levels(NORMAL_LEVELS, {name, ", NORMAL"});
            end
            previous = gate_state();
        end

        if (reached == 0) fail({name, ": no NORMAL within the bound"});
        else if (reached > BOUND) fail($sformatf("%s: NORMAL after %0d edges", name, reached));
        if (code != NORMAL && reached > longest) longest = reached;

        // RRLEN high two edges after a wake reset, or within two of a
        // load into NORMAL
        normal_edges = (code == NORMAL) ? RRL_EDGES : 1;
        repeat (4) begin
            next_edge();
            normal_edges = normal_edges + 1;
            if (gate_state() !== NORMAL) fail({name, ": left NORMAL with the strobe low"});
            expect_levels(normal_levels(normal_edges), {name, ", held in NORMAL"});
        end
    endtask

    // ------------------------------------------------------------------
    // Test sequences from normal mode
    // ------------------------------------------------------------------
    // Levels after rising edge 'index' when the strobe rose a quarter
    // period after edge 0, with RRLEN already high. SHORT begins on the
    // third edge and normal mode on the seventeenth.
    function automatic logic [4:0] sequence_levels(int index);
        int step;
        step = index - 3;
        if (step < 0)                 return RRL_LEVELS;
        else if (step < HOLD)         return SHORT_LEVELS;
        else if (step < 2 * HOLD)     return STOP_LEVELS;
        else if (step < 3 * HOLD)     return STEP_LEVELS;
        else if (step < 3 * HOLD + 2) return RESET_LEVELS;
        else                          return normal_levels(step - 3 * HOLD - 1);
    endfunction

    // One sequence, with a second strobe high from edge 'rise' to edge
    // 'fall' that must be ignored (0 for none). Ends in normal mode.
    task automatic sequence_case(string name, int rise, int fall);
        int last;

        cases = cases + 1;
        last = (fall > 3 * HOLD + 5) ? fall + 3 : 3 * HOLD + 8;
        tstb = 1'b1;
        for (int index = 1; index <= last; index++) begin
            next_edge();
            expect_levels(sequence_levels(index), $sformatf("%s, edge %0d", name, index));
            if (index == 3) tstb = 1'b0;
            if (index == rise) tstb = 1'b1;
            if (index == fall) tstb = 1'b0;
        end
    endtask

    // A strobe high across the PD release starts nothing, and the next
    // rise in normal mode starts a sequence.
    task automatic held_strobe_case();
        cases = cases + 1;
        pd = 1'b1;
        tstb = 1'b1;
        #(PERIOD * 1.6);
        pd = 1'b0;
        next_edge();
        expect_levels(RESET_LEVELS, "strobe high at release, first edge");
        for (int edges = 1; edges <= 8; edges++) begin
            next_edge();
            expect_levels(normal_levels(edges), "strobe high at release");
        end
        tstb = 1'b0;
        repeat (3) next_edge();
        sequence_case("sequence after a held strobe", 0, 0);
    endtask

    // A strobe that rises inside the wake reset starts nothing either
    task automatic reset_strobe_case();
        cases = cases + 1;
        pd = 1'b1;
        tstb = 1'b0;
        #(PERIOD * 1.6);
        pd = 1'b0;
        next_edge();
        expect_levels(RESET_LEVELS, "strobe in the wake reset, first edge");
        tstb = 1'b1;
        for (int edges = 1; edges <= 4; edges++) begin
            next_edge();
            expect_levels(normal_levels(edges), "strobe in the wake reset");
        end
        tstb = 1'b0;
        repeat (3) begin
            next_edge();
            expect_levels(RRL_LEVELS, "strobe in the wake reset, low again");
        end
        sequence_case("sequence after a strobe in the reset", 0, 0);
    endtask

    // ------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------
    initial begin
        int counts;

        $timeformat(-6, 3, " us", 0);
        counts = 1 << GATE_COUNT_BITS;
        #(PERIOD * 1.3);
        pd = 1'b0;
        repeat (3) next_edge();

        for (int code = 0; code < CODES; code++)
            for (int count = 0; count < counts; count++) begin
                power_up();
                return_case(code, count);
            end

        for (int code = 5; code < CODES; code++)
            for (int count = 0; count < counts; count++)
                for (int release_kind = 0; release_kind < 3; release_kind++)
                    power_down_case(code, count, release_kind);

        power_up();
        sequence_case("sequence", 0, 0);
        sequence_case("sequence, strobe in STOP", 8, 11);
        sequence_case("sequence, strobe in STEP", 12, 16);
        sequence_case("sequence, strobe in the closing reset", 15, 19);
        sequence_case("sequence, back to back", 0, 0);
        held_strobe_case();
        reset_strobe_case();

        $display("gate_cases = %0d", cases);
        $display("return_periods_max = %0d", longest);
        $display("gate_failures = %0d", failures);
        $finish;
    end

endmodule
