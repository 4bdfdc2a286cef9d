// ----------------------------------------------------------------------
// fes_ctrl.sv   wake reset and production test sequencer
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module fes_ctrl #(
    parameter int HOLD_PERIODS = 4,   // N_T, clock periods in each test state
    parameter int WAKE_EDGES   = 2,   // rising edges after power-down release
    parameter int RRL_EDGES    = 2    // rising edges from normal mode to RRLEN
) (
    input  logic clk,
    input  logic pd,
    input  logic tstb,
    output logic rst,
    output logic shrt,
    output logic chen,
    output logic busy,
    output logic rrlen
);

    // State codes 5 to 7 are unused and decode as WAKE
    localparam logic [2:0] WAKE   = 3'd0;
    localparam logic [2:0] NORMAL = 3'd1;
    localparam logic [2:0] SHORT  = 3'd2;
    localparam logic [2:0] STOP   = 3'd3;
    localparam logic [2:0] STEP   = 3'd4;

    localparam int COUNT_BITS = $clog2(HOLD_PERIODS + WAKE_EDGES + 1);

    // Keep the binary encoding through synthesis. Yosys would otherwise
    // recode the state as one-hot and lose the return of codes 5 to 7.
    (* fsm_encoding = "none" *)
    logic [2:0]            state;
    logic [2:0]            state_next;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_next;
    logic [1:0]            strobe_sync;
    logic                  strobe_last;
    logic                  sample_normal;
    logic                  strobe_rise;
    logic                  strobe_rise_next;
    logic                  rst_next;
    logic                  shrt_next;
    logic                  chen_next;
    logic                  busy_next;
    logic                  rrlen_next;

    // ------------------------------------------------------------------
    // Strobe synchroniser and rising-edge detect
    // ------------------------------------------------------------------
    always_ff @(posedge clk or posedge pd) begin
        if (pd) strobe_sync <= 2'b11;
        else    strobe_sync <= {strobe_sync[0], tstb};
    end

    // The previous sample counts as high unless it was taken on an edge
    // that left the state in NORMAL, so a strobe that rises during the
    // reset or a sequence never forms an edge. sample_normal tags the
    // sample now held in strobe_sync[1].
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            sample_normal <= 1'b0;
            strobe_last   <= 1'b1;
        end else begin
            sample_normal <= (state == NORMAL);
            strobe_last   <= strobe_sync[1] | ~sample_normal;
        end
    end

    assign strobe_rise = strobe_sync[1] & ~strobe_last;

    // strobe_rise as it will be after the next edge
    assign strobe_rise_next = strobe_sync[0] & ~strobe_sync[1] & sample_normal;

    // ------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------
    always_comb begin
        state_next = state;
        count_next = count + 1'b1;

        // A count past a state's last period, which no run from reset
        // reaches, ends the state on the next edge, so the return to
        // NORMAL is never longer than one test sequence.

        case (state)
            WAKE: begin
                if (count >= COUNT_BITS'(WAKE_EDGES - 1)) begin
                    state_next = NORMAL;
                    count_next = '0;
                end
            end
            // The count runs up to RRL_EDGES and stays there
            NORMAL: begin
                if (count >= COUNT_BITS'(RRL_EDGES)) count_next = COUNT_BITS'(RRL_EDGES);
                if (strobe_rise) begin
                    state_next = SHORT;
                    count_next = '0;
                end
            end
            SHORT: begin
                if (count >= COUNT_BITS'(HOLD_PERIODS - 1)) begin
                    state_next = STOP;
                    count_next = '0;
                end
            end
            STOP: begin
                if (count >= COUNT_BITS'(HOLD_PERIODS - 1)) begin
                    state_next = STEP;
                    count_next = '0;
                end
            end
            STEP: begin
                if (count >= COUNT_BITS'(HOLD_PERIODS - 1)) begin
                    state_next = WAKE;
                    count_next = '0;
                end
            end
            default: begin
                state_next = WAKE;
                count_next = '0;
            end
        endcase
    end

    // ------------------------------------------------------------------
    // Switch controls, registered so that no decode glitch reaches a switch
    // ------------------------------------------------------------------
    always_comb begin
        rst_next  = 1'b0;
        shrt_next = 1'b0;
        chen_next = 1'b1;
        busy_next = 1'b0;

        case (state_next)
            WAKE:   begin rst_next = 1'b1; shrt_next = 1'b1; busy_next = 1'b1; end
            NORMAL: ;
            SHORT:  begin shrt_next = 1'b1; busy_next = 1'b1; end
            STOP:   begin shrt_next = 1'b1; chen_next = 1'b0; busy_next = 1'b1; end
            STEP:   begin chen_next = 1'b0; busy_next = 1'b1; end
            default: begin rst_next = 1'b1; shrt_next = 1'b1; busy_next = 1'b1; end
        endcase
    end

    // RRLEN rises RRL_EDGES edges into normal mode and falls as SHORT
    // begins. It does not rise when SHORT begins on the edge after, so
    // the integrator never runs for a single period.
    assign rrlen_next = (state_next == NORMAL) && (count_next == COUNT_BITS'(RRL_EDGES)) &&
                        (rrlen || !strobe_rise_next);

    // ------------------------------------------------------------------
    // Registers, cleared by power-down
    // ------------------------------------------------------------------
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            state <= WAKE;
            count <= '0;
            rst   <= 1'b1;
            shrt  <= 1'b1;
            chen  <= 1'b1;
            busy  <= 1'b1;
            rrlen <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;
            rst   <= rst_next;
            shrt  <= shrt_next;
            chen  <= chen_next;
            busy  <= busy_next;
            rrlen <= rrlen_next;
        end
    end

endmodule
