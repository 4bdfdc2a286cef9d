// ----------------------------------------------------------------------
// fes_ctrl_reset_tb.sv   unknown outputs from power-down on
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module fes_ctrl_reset_tb;

    localparam real PERIOD = 10000.0;
    localparam real SETTLE = 0.001;

    logic clk = 1'b0;
    logic pd = 1'bx;
    logic tstb = 1'bx;
    logic rst, shrt, chen, busy, rrlen;
    bit   watching = 1'b0;
    int   unknown = 0;
    int   checks = 0;
    int   edges = 0;
    int   changes = 0;

    fes_ctrl dut (
        .clk(clk), .pd(pd), .tstb(tstb),
        .rst(rst), .shrt(shrt), .chen(chen), .busy(busy), .rrlen(rrlen)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic count_unknown(string when);
        logic [4:0] outputs;
        outputs = {rst, shrt, chen, busy, rrlen};
        checks = checks + 1;
        for (int index = 0; index < 5; index++) begin
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
                unknown = unknown + 1;
                if (unknown <= 20) $display("unknown output bit %0d %s at %t", 4 - index, when, $realtime);
            end
        end
    endtask

    // ------------------------------------------------------------------
    // Checks from PD high on
    // ------------------------------------------------------------------
    always @(rst or shrt or chen or busy or rrlen) begin
        if (watching) begin
            #(SETTLE);
            changes = changes + 1;
            count_unknown("after an output change");
        end
    end

    always @(posedge clk) begin
        if (watching) begin
            #(SETTLE);
            edges = edges + 1;
            count_unknown("after a CLK edge");
        end
    end

    // ------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------
    // Registers start unknown, and power-down alone must define every
    // output. TSTB stays unknown across a CLK edge in power-down and the
    // first edge of the wake reset, whose samples the edge detect masks.
    initial begin
        $timeformat(-6, 3, " us", 0);
        #(PERIOD * 0.2);
        pd = 1'b1;
        watching = 1'b1;
        #1;
        count_unknown("after PD rises");

        // release mid-period
        @(posedge clk);
        #(PERIOD * 0.3);
        pd = 1'b0;
        @(posedge clk);
        #(PERIOD * 0.25);
        tstb = 1'b0;

        // normal mode, then one strobe and its sequence
        repeat (5) @(posedge clk);
        #(PERIOD * 0.3);
        tstb = 1'b1;
        repeat (3) @(posedge clk);
        #(PERIOD * 0.3);
        tstb = 1'b0;
        repeat (20) @(posedge clk);

        // PD again, across an edge
        #(PERIOD * 0.4);
        pd = 1'b1;
        repeat (2) @(posedge clk);
        #(PERIOD * 0.4);
        pd = 1'b0;
        repeat (6) @(posedge clk);
        #(PERIOD * 0.25);

        if (edges == 0 || changes == 0) begin
            $display("reset test: %0d edges and %0d output changes checked", edges, changes);
            $fatal(1, "reset test saw no edge or no output change");
        end
        $display("reset_edges = %0d", edges);
        $display("reset_output_changes = %0d", changes);
        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
