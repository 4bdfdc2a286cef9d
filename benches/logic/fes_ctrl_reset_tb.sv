// ----------------------------------------------------------------------
// fes_ctrl_reset_tb.sv   unknown outputs after power-down reset
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module fes_ctrl_reset_tb;

    localparam real PERIOD = 10000.0;

    logic clk = 1'b0;
    logic pd = 1'bx;
    logic tstb = 1'bx;
    logic rst, shrt, chen, busy;
    int unknown = 0;

    fes_ctrl dut (
        .clk(clk), .pd(pd), .tstb(tstb),
        .rst(rst), .shrt(shrt), .chen(chen), .busy(busy)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic count_unknown(string when);
        logic [3:0] outputs;
        outputs = {rst, shrt, chen, busy};
        for (int index = 0; index < 4; index++) begin
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
                unknown = unknown + 1;
                $display("unknown output bit %0d %s", index, when);
            end
        end
    endtask

    // Registers start unknown; power-down alone must define every output,
    // with no clock edge and the strobe still unknown.
    initial begin
        #(PERIOD * 0.2);
        pd = 1'b1;
        #1;
        count_unknown("after power-down");
        #(PERIOD * 0.1);
        tstb = 1'b0;
        @(posedge clk);
        #(PERIOD * 0.1);
        pd = 1'b0;
        repeat (3) @(posedge clk);
        #(PERIOD * 0.25);
        count_unknown("after release");
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
