// ----------------------------------------------------------------------
// fes_ctrl_state_tb.sv   recovery from every state and count
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module fes_ctrl_state_tb;

    localparam real PERIOD = 10000.0;
    localparam int  CODES  = 8;
    localparam int  BOUND  = 14;    // CLK periods to NORMAL with PD low
    localparam int  NORMAL = 1;
    localparam int  WAKE   = 0;
    localparam logic [3:0] RESET_LEVELS  = 4'b1111;   // rst, shrt, chen, busy
    localparam logic [3:0] NORMAL_LEVELS = 4'b0010;

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic tstb = 1'b0;
    logic rst, shrt, chen, busy;

    int failures = 0;
    int cases = 0;
    int longest = 0;
    int counts;

    fes_ctrl dut (
        .clk(clk), .pd(pd), .tstb(tstb),
        .rst(rst), .shrt(shrt), .chen(chen), .busy(busy)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(string message);
        failures = failures + 1;
        if (failures <= 20) $display("FAIL at %t %s", $realtime, message);
    endtask

    task automatic expect_levels(logic [3:0] wanted, string message);
        if ({rst, shrt, chen, busy} !== wanted)
            fail($sformatf("%s: rst shrt chen busy = %b%b%b%b, expected %b",
                           message, rst, shrt, chen, busy, wanted));
    endtask

    // Deposit a quarter period after an edge with PD low, and set the
    // outputs against their reset levels so that the reset must set them.
    task automatic deposit(int code, int count);
        @(posedge clk);
        #(PERIOD / 4);
        dut.state = code[2:0];
        dut.count = count;
        {dut.rst, dut.shrt, dut.chen, dut.busy} = ~RESET_LEVELS;
    endtask

    task automatic back_to_normal();
        pd = 1'b1;
        #(PERIOD * 1.6);
        pd = 1'b0;
        repeat (3) @(posedge clk);
    endtask

    // ------------------------------------------------------------------
    // PD high then low: the wake reset and normal mode after two edges
    // ------------------------------------------------------------------
    // The release comes 1 ns after an edge, 1 ns before one, or ends a
    // PD pulse of 0.3 periods that spans no edge at all.
    task automatic power_down_case(int code, int count, int release_kind);
        string name;

        name = $sformatf("state %0d count %0d release %0d", code, count, release_kind);
        deposit(code, count);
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
        repeat (3) begin
            @(posedge clk);
            #(PERIOD / 4);
            expect_levels(NORMAL_LEVELS, {name, ", normal mode"});
        end
    endtask

    // ------------------------------------------------------------------
    // PD low: every state reaches NORMAL through WAKE
    // ------------------------------------------------------------------
    task automatic return_case(int code, int count);
        string      name;
        logic [2:0] previous;
        int         reached;

        name = $sformatf("state %0d count %0d, PD low", code, count);
        deposit(code, count);
        cases = cases + 1;
        previous = code[2:0];
        reached = 0;

        for (int edges = 1; edges <= BOUND + 4 && reached == 0; edges++) begin
            @(posedge clk);
            #(PERIOD / 4);
            if (dut.state === WAKE) expect_levels(RESET_LEVELS, {name, ", WAKE"});
            if (dut.state === NORMAL) begin
                reached = edges;
                if (code == NORMAL) begin
                    if (previous !== NORMAL) fail({name, ": left NORMAL"});
                end else if (previous !== WAKE) begin
                    fail($sformatf("%s: reached NORMAL from state %0d, not WAKE", name, previous));
                end
                expect_levels(NORMAL_LEVELS, {name, ", NORMAL"});
            end
            previous = dut.state;
        end

        if (reached == 0) fail({name, ": no NORMAL within the bound"});
        else if (reached > BOUND) fail($sformatf("%s: NORMAL after %0d edges", name, reached));
        if (code != NORMAL && reached > longest) longest = reached;

        // NORMAL must then hold with the strobe low
        repeat (BOUND + 2) begin
            @(posedge clk);
            #(PERIOD / 4);
            if (dut.state !== NORMAL) fail({name, ": left NORMAL with the strobe low"});
            expect_levels(NORMAL_LEVELS, {name, ", held in NORMAL"});
        end
    endtask

    initial begin
        $timeformat(-6, 3, " us", 0);
        counts = 1 << $bits(dut.count);
        #(PERIOD * 1.3);
        pd = 1'b0;
        repeat (3) @(posedge clk);

        for (int code = 0; code < CODES; code++)
            for (int count = 0; count < counts; count++)
                for (int release_kind = 0; release_kind < 3; release_kind++)
                    power_down_case(code, count, release_kind);

        for (int code = 0; code < CODES; code++)
            for (int count = 0; count < counts; count++) begin
                back_to_normal();
                return_case(code, count);
            end

        $display("state_cases = %0d", cases);
        $display("return_periods_max = %0d", longest);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
