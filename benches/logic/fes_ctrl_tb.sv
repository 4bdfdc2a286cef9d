// ----------------------------------------------------------------------
// fes_ctrl_tb.sv   self-checking bench of the test sequencer
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module fes_ctrl_tb;

    localparam int    HOLD   = 4;
    localparam real   PERIOD = 10000.0;   // 100 kHz
    localparam int    CYCLES = 4000;

    logic clk = 1'b0;
    logic pd  = 1'b1;
    logic tstb = 1'b0;
    logic rst, shrt, chen, busy;

    int failures = 0;
    int checks = 0;
    int sequences = 0;
    int seed = 12345;

    fes_ctrl #(.HOLD_PERIODS(HOLD)) dut (
        .clk(clk), .pd(pd), .tstb(tstb),
        .rst(rst), .shrt(shrt), .chen(chen), .busy(busy)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------
    // Reference model: edges since release, and the test program as a
    // list of (rst, shrt, chen) levels, one entry a clock period
    // ------------------------------------------------------------------
    int   edges_since_release;   // rising edges seen with pd low
    int   program_step;          // index into the test program, -1 idle
    logic sample_1, sample_2, sample_3;
    logic expect_rst, expect_shrt, expect_chen, expect_busy;

    function automatic logic [2:0] program_levels(int step);
        if (step < HOLD)          return 3'b011;   // SHORT
        else if (step < 2 * HOLD) return 3'b010;   // STOP
        else if (step < 3 * HOLD) return 3'b000;   // STEP
        else                      return 3'b111;   // reset after the test
    endfunction

    always @(posedge clk or posedge pd) begin
        if (pd) begin
            edges_since_release = 0;
            program_step = -1;
            {sample_1, sample_2, sample_3} = 3'b111;
        end else begin
            // the strobe is seen through two samples and starts a program
            // only from normal mode, on a low-to-high change
            edges_since_release = edges_since_release + 1;
            if (program_step >= 0) begin
                program_step = program_step + 1;
                if (program_step == 3 * HOLD + 2) program_step = -1;
            end else if (edges_since_release > 2 && sample_2 && !sample_3) begin
                program_step = 0;
                sequences = sequences + 1;
            end
            sample_3 = sample_2;
            sample_2 = sample_1;
            sample_1 = tstb;
        end
    end

    always_comb begin
        if (pd || edges_since_release < 2) begin
            {expect_rst, expect_shrt, expect_chen} = 3'b111;
            expect_busy = 1'b1;
        end else if (program_step >= 0) begin
            {expect_rst, expect_shrt, expect_chen} = program_levels(program_step);
            expect_busy = 1'b1;
        end else begin
            {expect_rst, expect_shrt, expect_chen} = 3'b001;
            expect_busy = 1'b0;
        end
    end

    // ------------------------------------------------------------------
    // Checks a quarter period after each edge, where every output is settled
    // ------------------------------------------------------------------
    always @(posedge clk) begin
        #(PERIOD / 4);
        checks = checks + 1;
        if ({rst, shrt, chen, busy} !== {expect_rst, expect_shrt, expect_chen, expect_busy}) begin
            failures = failures + 1;
            if (failures <= 10)
                $display("FAIL at %0t ns: rst shrt chen busy = %b%b%b%b, expected %b%b%b%b",
                         $time, rst, shrt, chen, busy,
                         expect_rst, expect_shrt, expect_chen, expect_busy);
        end
    end

    // ------------------------------------------------------------------
    // Stimulus: power-down windows and strobes of random length, held at
    // least two periods high and low, from a fixed seed
    // ------------------------------------------------------------------
    task automatic wait_periods(int count);
        repeat (count) @(posedge clk);
    endtask

    initial begin
        int high_time;
        int low_time;

        #(PERIOD * 1.3);
        for (int window = 0; window < 40; window++) begin
            // every fourth window keeps a strobe high across the release,
            // which must start nothing
            if (window % 4 == 3) tstb = 1'b1;

            // release at a random phase of the clock, away from the edge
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
            wait_periods(3 * HOLD + 4);
            #(PERIOD * 0.3);
            pd = 1'b1;
            wait_periods(2);
        end
        $display("checks = %0d", checks);
        $display("sequences = %0d", sequences);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
