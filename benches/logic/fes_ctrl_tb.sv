// ----------------------------------------------------------------------
// fes_ctrl_tb.sv   sequencer against its operating-rules reference model
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module fes_ctrl_tb;

    // ------------------------------------------------------------------
    // Operating rules and bench timing
    // ------------------------------------------------------------------
    localparam int  HOLD           = 4;               // N_T
    localparam int  WAKE_EDGES     = 2;
    localparam int  TEST_EDGES     = 3 * HOLD + 2;    // SHORT, STOP, STEP and the closing reset
    localparam int  START_EDGES    = 2;               // first high sample to SHORT
    localparam int  RRL_EDGES      = 2;               // normal mode to RRLEN
    localparam real PERIOD         = 10000.0;         // 100 kHz
    localparam real HALF           = PERIOD / 2;
    localparam real WINDOW         = 0.5;             // synchroniser setup and hold, each side
    localparam real SETTLE         = 0.001;
    localparam int  PHASES         = 20;
    localparam int  TARGETS        = 23;
    localparam int  RANDOM_PERIODS = 20000;

    logic clk = 1'b0;
    logic pd;
    logic tstb = 1'b0;
    logic rst, shrt, chen, busy, rrlen;

    // The defaults are the product's, so none is overridden
    fes_ctrl dut (
        .clk(clk), .pd(pd), .tstb(tstb),
        .rst(rst), .shrt(shrt), .chen(chen), .busy(busy), .rrlen(rrlen)
    );

    int seed            = 20261225;
    int failures        = 0;
    int bench_errors    = 0;
    int checks          = 0;
    int cycles          = 0;
    int sequences       = 0;
    int completed       = 0;
    int pd_checks       = 0;
    int rrl_run         = 0;
    int forks           = 0;
    int window_started  = 0;
    int window_ignored  = 0;
    int rrl_rises       = 0;
    int rrl_kept_low    = 0;
    int rrl_short_runs  = 0;
    int pd_cover     [PHASES];
    int stop_cover   [2][PHASES];
    int strobe_cover [PHASES];

    // ------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------
    // The wake reset and the closing reset end on their second edge, and
    // the sequence state follows from the edges since BUSY rose. A strobe
    // is taken when it is sampled low on an edge that ends in normal mode
    // and high on the next one, and SHORT begins two edges later. The
    // operating rules do not state CHEN in the resets, and the model keeps
    // it high. In normal mode the edges are counted up to RRL_EDGES, where
    // RRLEN rises unless SHORT begins on the next edge.
    typedef enum logic [1:0] {DOWN, RESET, NORMAL, TEST} mode_t;

    typedef struct packed {
        mode_t      mode;
        logic [4:0] edges;
        logic       armed;
        logic [1:0] start_in;
        logic       rrl;
    } model_t;

    localparam int CANDIDATES = 4;

    model_t candidate [CANDIDATES];
    model_t previous  [CANDIDATES];
    int     candidates = 1;
    int     previous_count;

    function automatic model_t powered_down();
        model_t state;
        state = '0;
        state.mode = DOWN;
        return state;
    endfunction

    function automatic model_t released();
        model_t state;
        state = '0;
        state.mode = RESET;
        return state;
    endfunction

    function automatic model_t step(model_t now, logic sample);
        model_t next;
        next = now;
        case (now.mode)
            RESET: begin
                next.edges = now.edges + 1;
                if (next.edges == WAKE_EDGES) begin
                    next.mode  = NORMAL;
                    next.edges = 0;
                end
            end
            TEST: begin
                next.edges = now.edges + 1;
                if (next.edges == TEST_EDGES) begin
                    next.mode  = NORMAL;
                    next.edges = 0;
                end
            end
            NORMAL: begin
                if (now.edges < RRL_EDGES) next.edges = now.edges + 1;
                if (now.start_in != 0) begin
                    next.start_in = now.start_in - 1;
                    if (next.start_in == 0) begin
                        next.mode  = TEST;
                        next.edges = 0;
                    end
                end
            end
            default: ;
        endcase

        if (next.mode == NORMAL && now.armed && sample === 1'b1) next.start_in = START_EDGES;
        next.armed = (next.mode == NORMAL) && (sample === 1'b0);
        next.rrl = (next.mode == NORMAL) && (next.edges == RRL_EDGES) &&
                   (now.rrl || next.start_in != 1);
        return next;
    endfunction

    // rst, shrt, chen, busy, rrlen
    function automatic logic [4:0] levels(model_t state);
        case (state.mode)
            NORMAL: return {4'b0010, state.rrl};
            TEST:
                if (state.edges < HOLD)          return 5'b01110;   // SHORT
                else if (state.edges < 2 * HOLD) return 5'b01010;   // STOP
                else if (state.edges < 3 * HOLD) return 5'b00010;   // STEP
                else                             return 5'b11110;   // closing reset
            default: return 5'b11110;                               // power-down, wake reset
        endcase
    endfunction

    // Wake reset 0 and 1, normal mode 2 to 4 and 19 (RRLEN high),
    // sequence periods 5 to 18
    function automatic int phase_index(model_t state);
        case (state.mode)
            RESET:   return state.edges;
            NORMAL:  return (state.start_in == 2) ? 3 : (state.start_in == 1) ? 4 : state.rrl ? 19 : 2;
            TEST:    return 5 + state.edges;
            default: return -1;
        endcase
    endfunction

    // Icarus cannot select a member of an array element
    function automatic mode_t mode_of(model_t state);
        return state.mode;
    endfunction

    function automatic int edges_of(model_t state);
        return state.edges;
    endfunction

    function automatic bit rrl_of(model_t state);
        return state.rrl;
    endfunction

    function automatic int start_in_of(model_t state);
        return state.start_in;
    endfunction

    function automatic bit holds(model_t state);
        for (int index = 0; index < candidates; index++)
            if (candidate[index] == state) return 1'b1;
        return 1'b0;
    endfunction

    task automatic add_candidate(model_t state);
        if (!holds(state)) begin
            if (candidates == CANDIDATES) $fatal(1, "reference model: too many candidates");
            candidate[candidates] = state;
            candidates = candidates + 1;
        end
    endtask

    task automatic merge();
        model_t kept [CANDIDATES];
        int     count;
        count = 0;
        for (int index = 0; index < candidates; index++) begin
            bit seen;
            seen = 1'b0;
            for (int other = 0; other < count; other++)
                if (kept[other] == candidate[index]) seen = 1'b1;
            if (!seen) begin
                kept[count] = candidate[index];
                count = count + 1;
            end
        end
        for (int index = 0; index < count; index++) candidate[index] = kept[index];
        candidates = count;
    endtask

    // ------------------------------------------------------------------
    // Output check
    // ------------------------------------------------------------------
    // Candidates whose levels differ from the outputs are dropped. More
    // than one exists only after a strobe inside the window of the edge
    // that begins normal mode.
    task automatic check(string where);
        logic [4:0] seen;
        int         kept;
        seen = {rst, shrt, chen, busy, rrlen};
        checks = checks + 1;
        kept = 0;
        for (int index = 0; index < candidates; index++)
            if (levels(candidate[index]) === seen) begin
                candidate[kept] = candidate[index];
                kept = kept + 1;
            end
        if (kept == 0) begin
            failures = failures + 1;
            if (failures <= 10)
                $display("FAIL at %t %s: rst shrt chen busy rrlen = %b, expected %b",
                         $realtime, where, seen, levels(candidate[0]));
        end else begin
            // RRLEN can tell the candidates apart before BUSY does
            if (candidates > 1 && kept == 1) begin
                if (mode_of(candidate[0]) == TEST || start_in_of(candidate[0]) != 0)
                    window_started = window_started + 1;
                else
                    window_ignored = window_ignored + 1;
            end
            candidates = kept;
        end
    endtask

    task automatic bench_error(string message);
        bench_errors = bench_errors + 1;
        failures = failures + 1;
        if (failures <= 10) $display("FAIL at %t bench: %s", $realtime, message);
    endtask

    // ------------------------------------------------------------------
    // Input history
    // ------------------------------------------------------------------
    real  tstb_changed        = -1.0e9;
    real  tstb_changed_before = -1.0e9;
    logic tstb_old            = 1'b0;
    int   tstb_edges          = 0;
    real  pd_changed          = -1.0e9;
    real  pd_fell             = -1.0e9;

    task automatic drive_tstb(logic value);
        if (value !== tstb) begin
            if (value && pd === 1'b0 && candidates == 1 && phase_index(candidate[0]) >= 0)
                strobe_cover[phase_index(candidate[0])]++;
            tstb_changed_before = tstb_changed;
            tstb_changed = $realtime;
            tstb_old = tstb;
            tstb_edges = 0;
            tstb = value;
        end
    endtask

    task automatic drive_pd(logic value);
        if (value !== pd) begin
            if (value && pd === 1'b0 && candidates == 1 && phase_index(candidate[0]) >= 0)
                pd_cover[phase_index(candidate[0])]++;
            pd = value;
        end
    endtask

    function automatic bit near(real change, real edge_at);
        return change >= edge_at - WINDOW && change <= edge_at + WINDOW;
    endfunction

    // ------------------------------------------------------------------
    // Model updates and checks
    // ------------------------------------------------------------------
    always @(pd) begin : pd_model
        pd_changed = $realtime;
        candidates = 1;
        if (pd === 1'b1) begin
            candidate[0] = powered_down();
        end else begin
            candidate[0] = released();
            pd_fell = $realtime;
        end
        #(SETTLE);
        pd_checks = pd_checks + 1;
        check("after PD changes");
    end

    // The model samples TSTB as it was just before the edge. A strobe
    // inside the window of an edge that begins normal mode may be taken
    // either way, so that edge also gets the other sample's successor.
    always @(posedge clk) begin : edge_model
        real    edge_at;
        logic   sample;
        bit     opened;
        bit     counted;
        model_t taken;

        edge_at = $realtime;
        tstb_edges = tstb_edges + 1;
        sample = (tstb_changed == edge_at) ? tstb_old : tstb;
        opened = 1'b0;
        counted = (pd === 1'b0);
        previous_count = candidates;
        for (int index = 0; index < candidates; index++) begin
            previous[index] = candidate[index];
            if (counted) begin
                candidate[index] = step(candidate[index], sample);
                if (mode_of(candidate[index]) == NORMAL && mode_of(previous[index]) != NORMAL) opened = 1'b1;
            end
        end
        merge();

        #(SETTLE);
        cycles = cycles + 1;
        check("after an edge");
        if (candidates == 1) begin
            if (mode_of(candidate[0]) == TEST && edges_of(candidate[0]) == 0) sequences = sequences + 1;
            if (mode_of(candidate[0]) == NORMAL && previous_count == 1 && mode_of(previous[0]) == TEST)
                completed = completed + 1;
        end

        // RRLEN coverage
        if (candidates == 1 && previous_count == 1) begin
            if (rrl_of(candidate[0]) && !rrl_of(previous[0])) rrl_rises = rrl_rises + 1;
            if (mode_of(candidate[0]) == NORMAL && edges_of(candidate[0]) == RRL_EDGES &&
                mode_of(previous[0]) == NORMAL && edges_of(previous[0]) == RRL_EDGES - 1 &&
                !rrl_of(candidate[0]))
                rrl_kept_low = rrl_kept_low + 1;
            if (mode_of(candidate[0]) == TEST && rrl_of(previous[0]) && rrl_run == RRL_EDGES)
                rrl_short_runs = rrl_short_runs + 1;
        end
        rrl_run = (candidates == 1 && rrl_of(candidate[0])) ? rrl_run + 1 : 0;

        #(WINDOW);
        if (opened && pd === 1'b0 && pd_changed < edge_at &&
            (near(tstb_changed, edge_at) || near(tstb_changed_before, edge_at))) begin
            forks = forks + 1;
            for (int index = 0; index < previous_count; index++) begin
                taken = step(previous[index], sample);
                if (taken.mode == NORMAL && mode_of(previous[index]) != NORMAL && holds(taken))
                    add_candidate(step(previous[index], ~sample));
            end
        end else if (counted && (tstb_changed == edge_at || tstb_changed_before == edge_at)) begin
            bench_error("TSTB changes on an edge that does not begin normal mode");
        end
        if (near(pd_fell, edge_at)) bench_error("PD falls inside the window of an edge");
    end

    // Outputs change only on a CLK edge or a PD change
    always @(rst or shrt or chen or busy or rrlen) begin : output_watch
        #(SETTLE);
        check("after an output changes");
    end

    // ------------------------------------------------------------------
    // Clock and stimulus, one CLK period at a time
    // ------------------------------------------------------------------
    localparam int EVENT_TSTB  = 0;
    localparam int EVENT_PD    = 1;
    localparam int EVENT_CHECK = 2;
    localparam int EVENT_FALL  = 3;
    localparam int EVENT_LIMIT = 8;
    localparam int PLAN_LIMIT  = 16;

    real  event_at    [EVENT_LIMIT];
    int   event_kind  [EVENT_LIMIT];
    logic event_value [EVENT_LIMIT];
    int   events = 0;

    real  plan_at    [PLAN_LIMIT];
    int   plan_kind  [PLAN_LIMIT];
    logic plan_value [PLAN_LIMIT];
    int   plans = 0;

    int   stretch_period = -1;
    real  stretch_high   = 0.0;
    real  stretch_low    = 0.0;

    function automatic int draw(int span);
        return $unsigned($random(seed)) % span;
    endfunction

    function automatic real draw_ns(real span);
        return draw(int'(span * 1000.0)) / 1000.0;
    endfunction

    task automatic at(real offset, int kind, logic value);
        if (events == EVENT_LIMIT) $fatal(1, "too many events in one period");
        event_at[events]    = offset;
        event_kind[events]  = kind;
        event_value[events] = value;
        events = events + 1;
    endtask

    // Extra time held high or low stops the clock within the period
    task automatic run_period(real high_extra, real low_extra);
        real  length;
        real  elapsed;
        real  moved_at;
        int   moved_kind;
        logic moved_value;
        int   place;

        length = PERIOD + high_extra + low_extra;
        at(HALF + high_extra, EVENT_FALL, 1'b0);
        if (high_extra > 0.0) at(HALF / 2 + high_extra / 2, EVENT_CHECK, 1'b0);
        if (low_extra > 0.0)  at(HALF + high_extra + low_extra / 2, EVENT_CHECK, 1'b0);

        // sort by time, keeping the order of ties
        for (int index = 1; index < events; index++) begin
            moved_at    = event_at[index];
            moved_kind  = event_kind[index];
            moved_value = event_value[index];
            place = index;
            while (place > 0 && event_at[place - 1] > moved_at) begin
                event_at[place]    = event_at[place - 1];
                event_kind[place]  = event_kind[place - 1];
                event_value[place] = event_value[place - 1];
                place = place - 1;
            end
            event_at[place]    = moved_at;
            event_kind[place]  = moved_kind;
            event_value[place] = moved_value;
        end

        clk = 1'b1;
        elapsed = 0.0;
        for (int index = 0; index < events; index++) begin
            if (event_at[index] < 0.0 || event_at[index] >= length)
                $fatal(1, "event outside its period");
            if (event_at[index] > elapsed) begin
                #(event_at[index] - elapsed);
                elapsed = event_at[index];
            end
            case (event_kind[index])
                EVENT_TSTB:  drive_tstb(event_value[index]);
                EVENT_PD:    drive_pd(event_value[index]);
                EVENT_CHECK: check("while CLK is stopped");
                default: begin
                    if ((high_extra > 0.0 || low_extra > 0.0) && pd === 1'b0 &&
                        candidates == 1 && phase_index(candidate[0]) >= 0)
                        stop_cover[high_extra > 0.0 ? 1 : 0][phase_index(candidate[0])]++;
                    clk = 1'b0;
                end
            endcase
        end
        events = 0;
        #(length - elapsed);
    endtask

    task automatic idle(int periods);
        repeat (periods) run_period(0.0, 0.0);
    endtask

    // Events planned in time from the rising edge that starts run_plan,
    // counted in periods of an unstopped clock
    task automatic plan(real when, int kind, logic value);
        if (plans == PLAN_LIMIT) $fatal(1, "too many planned events");
        plan_at[plans]    = when;
        plan_kind[plans]  = kind;
        plan_value[plans] = value;
        plans = plans + 1;
    endtask

    task automatic run_plan(int periods);
        for (int number = 0; number < periods; number++) begin
            for (int index = 0; index < plans; index++)
                if (plan_at[index] >= number * PERIOD && plan_at[index] < (number + 1) * PERIOD)
                    at(plan_at[index] - number * PERIOD, plan_kind[index], plan_value[index]);
            if (number == stretch_period) run_period(stretch_high, stretch_low);
            else                          run_period(0.0, 0.0);
        end
        plans = 0;
        stretch_period = -1;
    endtask

    // One period in power-down with the strobe at the given level
    task automatic power_down(logic strobe);
        at(HALF, EVENT_PD, 1'b1);
        at(HALF + 1.0, EVENT_TSTB, strobe);
        run_period(0.0, 0.0);
    endtask

    task automatic expect_sequences(string name, int first, int low, int high);
        int count;
        count = sequences - first;
        if (count < low || count > high)
            bench_error($sformatf("%s: %0d sequences, intended %0d to %0d", name, count, low, high));
    endtask

    // Sequences intended for a strobe rising at 'rise' against the edge
    // at 'opening' that begins normal mode
    function automatic int must_start(real rise, real opening);
        return (rise > opening + WINDOW) ? 1 : 0;
    endfunction

    function automatic int may_start(real rise, real opening);
        return (rise >= opening - WINDOW) ? 1 : 0;
    endfunction

    // ------------------------------------------------------------------
    // Strobe held high across a whole sequence
    // ------------------------------------------------------------------
    // Release 1 ns after edge 0, so normal mode begins on edge 2
    task automatic held_case(int hold);
        int first;
        first = sequences;
        power_down(1'b0);
        plan(1.0, EVENT_PD, 1'b0);
        plan(2.5 * PERIOD, EVENT_TSTB, 1'b1);
        plan((2.9 + hold) * PERIOD, EVENT_TSTB, 1'b0);
        run_plan(hold + TEST_EDGES + 8);
        expect_sequences($sformatf("strobe held %0d periods", hold), first, 1, 1);
    endtask

    // High across the release, held, then low and high again in normal mode
    task automatic held_release_case(int hold);
        int first;
        first = sequences;
        power_down(1'b1);
        plan(1.0, EVENT_PD, 1'b0);
        plan((2.4 + hold) * PERIOD, EVENT_TSTB, 1'b0);
        plan((5.6 + hold) * PERIOD, EVENT_TSTB, 1'b1);
        plan((8.5 + hold) * PERIOD, EVENT_TSTB, 1'b0);
        run_plan(hold + TEST_EDGES + 14);
        expect_sequences($sformatf("strobe high at release, %0d periods", hold), first, 1, 1);
    endtask

    // ------------------------------------------------------------------
    // Strobe rising in the wake reset
    // ------------------------------------------------------------------
    // The release comes at 'wake_at' after edge 0, so the wake reset ends
    // on edge 2 (2 PERIOD) and RRLEN rises on edge 4. The strobe rises at
    // 'rise', falls 2.3 periods later and rises again in normal mode after
    // any sequence it started.
    task automatic wake_case(real wake_at, real rise);
        int  first;
        real opening;
        first = sequences;
        opening = 2 * PERIOD;
        power_down(1'b0);
        plan(wake_at, EVENT_PD, 1'b0);
        plan(rise, EVENT_TSTB, 1'b1);
        plan(rise + 2.3 * PERIOD, EVENT_TSTB, 1'b0);
        plan(25.5 * PERIOD, EVENT_TSTB, 1'b1);
        plan(28.4 * PERIOD, EVENT_TSTB, 1'b0);
        run_plan(46);
        expect_sequences($sformatf("wake reset, release %.3f ns, strobe %.3f ns", wake_at, rise),
                         first, 1 + must_start(rise, opening), 1 + may_start(rise, opening));
    endtask

    // ------------------------------------------------------------------
    // Second strobe during a sequence
    // ------------------------------------------------------------------
    // The first strobe rises at 2.5 periods and SHORT begins on edge 5,
    // so normal mode begins again on edge 19. The second rises at 'rise';
    // 'long_hold' keeps it high into normal mode. A third strobe follows
    // in normal mode after any sequence the second started. A second
    // strobe early in SHORT leaves the first less than two periods high
    // or low, which a tester must not do, and the model still judges it.
    task automatic sequence_case(real rise, bit long_hold);
        int  first;
        real first_fall;
        real second_fall;
        real opening;
        first = sequences;
        opening = 19 * PERIOD;
        first_fall = rise - 0.7 * PERIOD;
        if (first_fall > 4.75 * PERIOD) first_fall = 4.75 * PERIOD;
        if (first_fall < 3.25 * PERIOD) first_fall = 3.25 * PERIOD;
        second_fall = rise + 2.3 * PERIOD;
        if (long_hold && second_fall < 21.5 * PERIOD) second_fall = 21.5 * PERIOD;
        power_down(1'b0);
        plan(1.0, EVENT_PD, 1'b0);
        plan(2.5 * PERIOD, EVENT_TSTB, 1'b1);
        plan(first_fall, EVENT_TSTB, 1'b0);
        plan(rise, EVENT_TSTB, 1'b1);
        plan(second_fall, EVENT_TSTB, 1'b0);
        plan(40.5 * PERIOD, EVENT_TSTB, 1'b1);
        plan(43.4 * PERIOD, EVENT_TSTB, 1'b0);
        run_plan(61);
        expect_sequences($sformatf("sequence, strobe %.3f ns, long %0d", rise, long_hold),
                         first, 2 + must_start(rise, opening), 2 + may_start(rise, opening));
    endtask

    // ------------------------------------------------------------------
    // PD rising or CLK stopping in every state and count
    // ------------------------------------------------------------------
    // Timeline of period 'target': 0 and 1 wake reset, 2 normal mode with
    // the strobe rising, 3 and 4 strobe taken, 5 to 18 the sequence,
    // 19 and 20 normal mode, 21 on with RRLEN high. A strobe at 40.5
    // periods checks the recovery.
    task automatic plan_timeline();
        plan(1.0, EVENT_PD, 1'b0);
        plan(2.5 * PERIOD, EVENT_TSTB, 1'b1);
        plan(4.75 * PERIOD, EVENT_TSTB, 1'b0);
        plan(40.5 * PERIOD, EVENT_TSTB, 1'b1);
        plan(43.4 * PERIOD, EVENT_TSTB, 1'b0);
    endtask

    task automatic pd_case(int target, real phase, real length);
        int  first;
        real rise;
        first = sequences;
        rise = target * PERIOD + phase;
        power_down(1'b0);
        plan_timeline();
        plan(rise, EVENT_PD, 1'b1);
        plan(rise + length, EVENT_PD, 1'b0);
        run_plan(61);
        expect_sequences($sformatf("PD in period %0d at %.3f ns for %.3f ns", target, phase, length),
                         first, 1, 2);
    endtask

    task automatic stop_case(int target, bit high, real length);
        int first;
        first = sequences;
        power_down(1'b0);
        plan_timeline();
        stretch_period = target;
        stretch_high = high ? length : 0.0;
        stretch_low  = high ? 0.0 : length;
        run_plan(61);
        expect_sequences($sformatf("CLK stopped in period %0d", target), first, 2, 2);
    endtask

    // ------------------------------------------------------------------
    // Seeded random run
    // ------------------------------------------------------------------
    // Strobes keep their level for at least two periods. A strobe close
    // to an edge lands inside the window only when that edge begins
    // normal mode, and PD never falls within 1 ns of an edge.
    task automatic random_run(int periods);
        real    high_extra;
        real    low_extra;
        real    length;
        real    rise;
        real    offset;
        bit     pd_event;
        model_t upcoming;
        bit     opens_now;
        bit     opens_next;

        for (int number = 0; number < periods; number++) begin
            high_extra = 0.0;
            low_extra = 0.0;
            if (draw(150) == 0) begin
                if (draw(2) == 0) high_extra = (3 + draw(8)) * PERIOD + draw_ns(PERIOD);
                else              low_extra  = (3 + draw(8)) * PERIOD + draw_ns(PERIOD);
            end
            length = PERIOD + high_extra + low_extra;

            pd_event = 1'b0;
            if (pd === 1'b1) begin
                if (draw(3) == 0) begin
                    at(1.0 + draw_ns(length - 2.0), EVENT_PD, 1'b0);
                    pd_event = 1'b1;
                end
            end else if (draw(250) == 0) begin
                rise = (draw(4) == 0) ? 0.0 : draw_ns(length - 2.0);
                at(rise, EVENT_PD, 1'b1);
                if (draw(3) == 0 && rise + 2.0 < length - 1.0)
                    at(rise + 1.0 + draw_ns(length - rise - 2.0), EVENT_PD, 1'b0);
                pd_event = 1'b1;
            end

            upcoming = (pd === 1'b0) ? step(candidate[0], tstb) : candidate[0];
            opens_now = !pd_event && pd === 1'b0 && candidates == 1 &&
                        upcoming.mode == NORMAL && mode_of(candidate[0]) != NORMAL;
            opens_next = !pd_event && pd === 1'b0 && candidates == 1 && high_extra == 0.0 &&
                         low_extra == 0.0 &&
                         ((upcoming.mode == RESET && upcoming.edges == WAKE_EDGES - 1) ||
                          (upcoming.mode == TEST && upcoming.edges == TEST_EDGES - 1));

            if (tstb_edges >= 2 && draw(5) == 0) begin
                case (draw(8))
                    0: offset = opens_now ? 0.001 * draw(700) : 1.0 + draw_ns(length - 2.0);
                    1: offset = opens_next ? length - 0.001 * (1 + draw(700)) : 1.0 + draw_ns(length - 2.0);
                    default: offset = 0.001 * (1 + draw(int'(length * 1000.0) - 1));
                endcase
                at(offset, EVENT_TSTB, ~tstb);
            end

            run_period(high_extra, low_extra);
        end
    endtask

    // ------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------
    // ns from an edge, the last three inside the window
    function automatic real edge_near(int index);
        case (index)
            0:       return 1.0;
            1:       return 0.6;
            2:       return 0.3;
            default: return 0.0;
        endcase
    endfunction

    initial begin
        real release_at [3];
        real rise;

        $timeformat(-6, 3, " us", 0);
        candidate[0] = powered_down();
        #1;
        drive_pd(1'b1);
        #(PERIOD - 1.0);
        idle(1);

        // strobe held high
        for (int hold = 2; hold <= 20; hold++) held_case(hold);
        for (int repeat_number = 0; repeat_number < 6; repeat_number++) held_case(20 + draw(40));
        for (int hold = 0; hold <= 20; hold += 4) held_release_case(hold);

        // strobe at every phase of the wake reset, for a release just
        // after an edge, mid-period and just before an edge
        release_at[0] = 1.0;
        release_at[1] = HALF;
        release_at[2] = PERIOD - 1.0;
        for (int kind = 0; kind < 3; kind++) begin
            for (int step_number = 0; step_number < 32; step_number++)
                if (step_number % 8 != 0 || step_number == 0)
                    wake_case(release_at[kind], step_number * PERIOD / 8);
            for (int index = 0; index < 3; index++) begin
                if (PERIOD - edge_near(index) > release_at[kind])
                    wake_case(release_at[kind], PERIOD - edge_near(index));
                wake_case(release_at[kind], PERIOD + edge_near(index));
            end
            for (int index = 0; index < 4; index++) begin
                wake_case(release_at[kind], 2 * PERIOD - edge_near(index));
                if (index < 3) wake_case(release_at[kind], 2 * PERIOD + edge_near(index));
            end
        end

        // second strobe in every period of a sequence, held short or long
        for (int long_hold = 0; long_hold < 2; long_hold++) begin
            for (int period_number = 0; period_number < TEST_EDGES; period_number++) begin
                rise = (5 + period_number) * PERIOD;
                sequence_case(rise + 0.3, long_hold);
                sequence_case(rise + 1.0, long_hold);
                sequence_case(rise + HALF, long_hold);
                sequence_case(rise + PERIOD - 1.0, long_hold);
                sequence_case(rise + PERIOD - 0.3, long_hold);
            end
            sequence_case(19 * PERIOD - 0.6, long_hold);
            sequence_case(19 * PERIOD, long_hold);
            sequence_case(19 * PERIOD + 0.6, long_hold);
            sequence_case(19.5 * PERIOD, long_hold);
        end

        // PD in every state and count, as a pulse within the period and
        // as a longer power-down
        for (int target = 0; target < TARGETS; target++) begin
            if (target > 0) begin
                pd_case(target, 0.0, 0.3 * PERIOD);
                pd_case(target, 0.0, 1.7 * PERIOD);
            end
            pd_case(target, 2.0, 0.3 * PERIOD);
            pd_case(target, 2.0, 1.7 * PERIOD);
            pd_case(target, HALF, 0.3 * PERIOD);
            pd_case(target, HALF, 1.7 * PERIOD);
            pd_case(target, PERIOD - 2.0, 1.7 * PERIOD);
        end

        // CLK held high and held low in every state and count
        for (int target = 0; target < TARGETS; target++) begin
            stop_case(target, 1'b1, (3 + draw(8)) * PERIOD + draw_ns(PERIOD));
            stop_case(target, 1'b0, (3 + draw(8)) * PERIOD + draw_ns(PERIOD));
        end

        power_down(1'b0);
        random_run(RANDOM_PERIODS);
        power_down(1'b0);
        idle(2);

        // coverage
        for (int index = 0; index < PHASES; index++) begin
            if (pd_cover[index] == 0) bench_error($sformatf("no PD rise in phase %0d", index));
            if (stop_cover[0][index] == 0 || stop_cover[1][index] == 0)
                bench_error($sformatf("no CLK stop at both levels in phase %0d", index));
            if ((index < 2 || index >= 5) && strobe_cover[index] == 0)
                bench_error($sformatf("no strobe rise in phase %0d", index));
        end
        if (forks == 0) bench_error("no strobe inside the window of an edge that begins normal mode");
        if (rrl_rises == 0) bench_error("RRLEN never rose");
        if (rrl_kept_low == 0) bench_error("no strobe kept RRLEN low after a reset");
        if (rrl_short_runs == 0) bench_error("no sequence began two periods after RRLEN rose");

        $display("checks = %0d", checks);
        $display("pd_checks = %0d", pd_checks);
        $display("window_strobes = %0d", forks);
        $display("window_started = %0d", window_started);
        $display("window_ignored = %0d", window_ignored);
        $display("sequences_completed = %0d", completed);
        $display("rrlen_rises = %0d", rrl_rises);
        $display("rrlen_kept_low = %0d", rrl_kept_low);
        $display("rrlen_two_period_runs = %0d", rrl_short_runs);
        $display("bench_errors = %0d", bench_errors);
        $display("cycles = %0d", cycles);
        $display("sequences = %0d", sequences);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
