// Wake-up sequencer testbench
`timescale 1ns / 1ps

module wake_seq_tb;

    parameter real PERIOD = 20.0;
    parameter real MARGIN = 2.0;
    parameter real ASYNC_LIMIT = 1.0;
    parameter real SETTLE = 0.0;
    parameter real GUARD = 0.1;

    // RANGE must be steady from RANGE_SETUP before to RANGE_HOLD after the
    // fall of PD, the datasheet's rule. A runt first edge comes RUNT_MIN to
    // RUNT_MAX after the fall.
    parameter real RANGE_SETUP = 5.0;
    parameter real RANGE_HOLD = 5.0;
    parameter real RUNT_MIN = 0.05;
    parameter real RUNT_MAX = 0.9;

    // CLK rises, counted from the PD fall, at which the outputs step
    localparam int BIAS_EDGE = 2;
    localparam int PUMP_EDGE = 10;
    localparam int RUN_EDGE = 11;
    localparam int SYNC_STAGES = 2;

    // step of the wake-up at which PD rises again
    localparam int RELEASE = 0;
    localparam int BIAS = 1;
    localparam int PUMP = 2;
    localparam int WAITING = 3;
    localparam int AFTER_READY = 4;
    localparam int STEPS = 5;

    // ABOVE pulses, the first from the bias count or earlier, the second later
    localparam int NONE = 0;
    localparam int STALE = 1;
    localparam int EARLY = 2;
    localparam int UNSAMPLED = 3;
    localparam int SHORT = 4;
    localparam int LONG = 5;

    // event kinds within one clock period
    localparam int ABOVE_LOW = 0;
    localparam int ABOVE_HIGH = 1;
    localparam int ABOVE_RANDOM = 2;
    localparam int PD_RISE = 3;
    localparam int RANGE_TOGGLE = 4;
    localparam int RANGE_AT_HOLD = 5;

    // longest wake-up, in clock periods
    localparam int PERIOD_LIMIT = 80;

    logic CLK = 1'b0;
    logic PD = 1'b0;
    logic ABOVE = 1'b0;
    logic RANGE = 1'b0;
    wire  RUN, PUMP_ON, BIAS_ON, DISCH, READY, LOW;

    wake_seq dut (
        .CLK(CLK),
        .PD(PD),
        .ABOVE(ABOVE),
        .RUN(RUN),
        .PUMP_ON(PUMP_ON),
        .BIAS_ON(BIAS_ON),
        .DISCH(DISCH),
        .READY(READY),
        .RANGE(RANGE),
        .LOW(LOW)
    );

    integer seed = 1;
    int wakeups = 200;
    int checks = 0;
    int failures = 0;
    int reported = 0;

    // coverage counters
    int step_count [0:STEPS-1];
    int short_pd = 0;
    int long_pd = 0;
    int ready_count = 0;
    int ignored_above = 0;
    int runt_releases = 0;
    int range_while_down = 0;
    int range_while_up = 0;
    int range_at_setup = 0;
    int range_at_hold = 0;
    int low_changes = 0;

    always #(PERIOD / 2) CLK = ~CLK;

    // Reference model
    // The model counts CLK rises with PD low. ABOVE is sampled only on rises
    // with RUN already high, takes SYNC_STAGES of them to pass the
    // synchroniser, and then raises READY.
    int                     model_edges = 0;
    logic                   model_ready = 1'b0;
    logic [SYNC_STAGES-1:0] above_history = '0;
    logic                   above_before_run = 1'b0;

    always @(posedge CLK or posedge PD)
        if (PD) begin
            model_edges = 0;
            model_ready = 1'b0;
            above_history = '0;
            above_before_run = 1'b0;
        end else if (!model_ready) begin
            model_edges = model_edges + 1;
            if (model_edges > RUN_EDGE && above_history[SYNC_STAGES-1])
                model_ready = 1'b1;
            if (model_edges + SYNC_STAGES <= RUN_EDGE && ABOVE)
                above_before_run = 1'b1;
            above_history = model_edges > RUN_EDGE ? {above_history, ABOVE} : '0;
        end

    // LOW follows RANGE while PD is high and holds from the fall of PD.
    logic model_low;

    always @(PD or RANGE)
        if (PD === 1'b1)
            model_low = RANGE;

    function automatic logic [5:0] model_outputs();
        logic bias_on;
        bias_on = model_edges >= BIAS_EDGE;
        model_outputs = {model_edges >= RUN_EDGE, model_edges >= PUMP_EDGE, bias_on, !bias_on,
                         model_ready, model_low};
    endfunction

    // Checks and failures
    task automatic fail(input string message);
        failures++;
        if (reported < 20)
            $display("FAIL at %t: %s", $realtime, message);
        else if (reported == 20)
            $display("further failures are counted but not listed");
        reported++;
    endtask

    task automatic check_bit(input string name, input logic actual, input logic wanted,
                             input string where);
        checks++;
        if (actual !== wanted)
            fail($sformatf("%s, %s is %b, expected %b", where, name, actual, wanted));
    endtask

    task automatic check_outputs(input logic [5:0] wanted, input string where);
        check_bit("RUN", RUN, wanted[5], where);
        check_bit("PUMP_ON", PUMP_ON, wanted[4], where);
        check_bit("BIAS_ON", BIAS_ON, wanted[3], where);
        check_bit("DISCH", DISCH, wanted[2], where);
        check_bit("READY", READY, wanted[1], where);
        check_bit("LOW", LOW, wanted[0], where);
    endtask

    // Gated clock watch
    // The clock may still change up to SETTLE after the PD or READY rise that
    // stops it. One process stamps the rises and sees the clock, so that the
    // order of events within a time step does not matter.
    int   clock_moves = 0;

    always @(PD or READY or dut.gated_clock) begin : watch
        static logic    last_pd = 1'b0;
        static logic    last_ready = 1'b0;
        static logic    last_clock = 1'b0;
        static realtime pd_rise = 0.0;
        static realtime ready_rise = 0.0;
        if (PD === 1'b1 && last_pd !== 1'b1)
            pd_rise = $realtime;
        if (READY === 1'b1 && last_ready !== 1'b1)
            ready_rise = $realtime;
        if (dut.gated_clock !== last_clock)
            if (PD === 1'b1 ? $realtime - pd_rise > SETTLE
                            : READY === 1'b1 && $realtime - ready_rise > SETTLE)
                clock_moves++;
        last_pd = PD;
        last_ready = READY;
        last_clock = dut.gated_clock;
    end

    task automatic check_clock(input string where);
        checks++;
        if (clock_moves != 0)
            fail($sformatf("%s, gated_clock changed %0d times with PD or READY high", where,
                           clock_moves));
        clock_moves = 0;
    endtask

    // Range latch watch
    // LOW must not move while PD is low. At the fall of PD it must already
    // hold RANGE, which the stimulus keeps steady for RANGE_HOLD after it.
    realtime pd_fall_time = 0.0;
    logic    range_at_fall;
    int      low_moves = 0;

    always @(LOW) begin
        low_changes++;
        if (PD === 1'b0)
            low_moves++;
    end

    task automatic check_low_held(input string where);
        checks++;
        if (low_moves != 0)
            fail($sformatf("%s, LOW changed %0d times with PD low", where, low_moves));
        low_moves = 0;
    endtask

    always @(negedge PD) begin
        range_at_fall = RANGE;
        #(ASYNC_LIMIT);
        check_bit("LOW", LOW, range_at_fall, "after PD fall");
    end

    // check points
    always @(negedge CLK) begin
        check_outputs(model_outputs(), "mid-cycle");
        if (PD === 1'b1 || READY === 1'b1)
            check_clock("mid-cycle");
    end

    always @(posedge PD) begin
        check_low_held("at PD rise");
        #(ASYNC_LIMIT);
        check_outputs({5'b00010, model_low}, "after PD rise");
    end

    always @(negedge PD)
        check_clock("at PD fall");

    // Random draws
    function automatic int pick(input int low, input int high);
        pick = low + int'({$random(seed)} % (high - low + 1));
    endfunction

    // Draw an offset from the last CLK rise, in ps steps. The mid-cycle check
    // at PERIOD / 2 is avoided, where a PD rise would race the comparison.
    function automatic real pick_offset(input real low, input real high);
        real value;
        value = pick(int'(low * 1000.0), int'(high * 1000.0)) / 1000.0;
        if (value > PERIOD / 2 - GUARD && value < PERIOD / 2 + GUARD) begin
            if (value + 2 * GUARD <= high)
                value = value + 2 * GUARD;
            else if (value - 2 * GUARD >= low)
                value = value - 2 * GUARD;
            else if (PERIOD / 2 + GUARD <= high)
                value = PERIOD / 2 + GUARD;
            else if (PERIOD / 2 - GUARD >= low)
                value = PERIOD / 2 - GUARD;
        end
        pick_offset = value;
    endfunction

    // Stimulus timing, relative to the last CLK rise
    real offset = 0.0;

    task automatic next_rise();
        @(posedge CLK);
        offset = 0.0;
    endtask

    function automatic realtime last_rise();
        last_rise = $realtime - offset;
    endfunction

    task automatic wait_offset(input real target);
        if (target > offset)
            #(target - offset);
        else if (target < offset) begin
            checks++;
            fail($sformatf("stimulus, offset %.3f ns planned after %.3f ns", target, offset));
        end
        offset = target;
    endtask

    // ABOVE pulse plans, by clock period after the PD fall
    int   first_kind, first_start, first_end;
    real  first_start_offset, first_end_offset;
    int   second_kind, second_start, second_end;
    real  second_start_offset, second_end_offset;

    // PD pulse that ends the wake-up
    int   step;
    int   pd_period;
    int   ready_delay;
    logic pd_short = 1'b0;

    // Plan the first ABOVE pulse
    task automatic plan_first(input int kind, input int last_end);
        first_kind = kind;
        first_start = -1;
        first_end = -1;
        case (kind)
            STALE: begin
                first_end = pick(0, last_end);
                first_end_offset = pick_offset(MARGIN, PERIOD - MARGIN);
            end
            EARLY: begin
                first_start = pick(0, 6);
                first_end = pick(first_start + 1, 7);
                first_start_offset = pick_offset(MARGIN, PERIOD - MARGIN);
                first_end_offset = pick_offset(MARGIN, PERIOD - MARGIN);
            end
        endcase
    endtask

    // Plan the second ABOVE pulse, after the first one ends
    task automatic plan_second(input int kind, input int earliest, input int latest);
        second_kind = kind;
        second_start = -1;
        second_end = -1;
        if (first_end >= earliest)
            earliest = first_end + 1;
        if (latest < earliest)
            latest = earliest;
        case (kind)
            UNSAMPLED: begin
                second_start = pick(earliest, latest);
                second_end = second_start;
                second_start_offset = pick_offset(MARGIN, PERIOD - MARGIN - 1.0);
                second_end_offset = pick_offset(second_start_offset + 0.5, PERIOD - MARGIN);
            end
            SHORT: begin
                second_start = pick(earliest, latest);
                second_end = second_start + 1;
                second_start_offset = pick_offset(MARGIN + 3.0, PERIOD - MARGIN);
                second_end_offset = pick_offset(MARGIN, second_start_offset - 2.0);
            end
            LONG: begin
                second_start = pick(earliest, latest);
                second_end = second_start + pick(2, 6);
                second_start_offset = pick_offset(MARGIN, PERIOD - MARGIN);
                second_end_offset = pick_offset(MARGIN, PERIOD - MARGIN);
            end
        endcase
    endtask

    function automatic int later_kind();
        later_kind = pick(UNSAMPLED - 1, LONG);
        if (later_kind < UNSAMPLED)
            later_kind = NONE;
    endfunction

    // Plan one wake-up and the PD pulse that ends it
    task automatic plan_wakeup(input int number);
        step = (number - 1) % STEPS;
        pd_short = ((number - 1) / STEPS) % 2 == 0;
        pd_period = -1;
        ready_delay = pick(0, 4);
        case (step)
            RELEASE: begin
                plan_first(pick(NONE, EARLY), 20);
                plan_second(later_kind(), 8, 16);
                pd_period = pick(0, 1);
            end
            BIAS: begin
                plan_first(pick(NONE, EARLY), 20);
                plan_second(later_kind(), 8, 16);
                pd_period = pick(BIAS_EDGE, PUMP_EDGE - 1);
            end
            PUMP: begin
                plan_first(pick(NONE, EARLY), 20);
                plan_second(later_kind(), 8, 16);
                pd_period = PUMP_EDGE;
            end
            WAITING: begin
                pd_period = pick(RUN_EDGE, RUN_EDGE + 8);
                plan_first(pick(NONE, EARLY), PUMP_EDGE - SYNC_STAGES + 1);
                if (pick(0, 1))
                    plan_second(UNSAMPLED, RUN_EDGE, pd_period);
                else
                    plan_second(pick(0, 1) ? SHORT : NONE, 8, 8);
                if (second_kind == SHORT && second_end != PUMP_EDGE - SYNC_STAGES + 1)
                    second_kind = NONE;
            end
            AFTER_READY: begin
                plan_first(pick(NONE, EARLY), 20);
                if (first_kind == STALE && first_end <= RUN_EDGE)
                    first_end = RUN_EDGE + 1 + pick(0, 9);
                if (first_kind == STALE)
                    plan_second(pick(0, 1) ? NONE : LONG, 8, 16);
                else
                    plan_second(pick(SHORT, LONG), RUN_EDGE + 1, 16);
            end
        endcase
    endtask

    // RANGE changes with PD high
    // Each one is scheduled at a time that already keeps the setup rule and
    // stays clear of the checks after the PD rise and at mid-cycle, so it can
    // run on its own while the stimulus goes on.
    task automatic toggle_range_at(input realtime at);
        fork
            begin
                #(at - $realtime);
                RANGE = ~RANGE;
            end
        join_none
    endtask

    // Move a time out of the guard around a mid-cycle check, to the earlier side
    function automatic realtime clear_of_check(input realtime at);
        real phase;
        phase = at - last_rise();
        while (phase >= PERIOD)
            phase = phase - PERIOD;
        if (phase > PERIOD / 2 - GUARD && phase < PERIOD / 2 + GUARD)
            at = at - (phase - (PERIOD / 2 - GUARD)) - 0.001;
        clear_of_check = at;
    endfunction

    // Plan up to two RANGE changes between the PD rise now and the PD fall,
    // one at the edge of the setup time
    task automatic plan_range_while_up(input realtime fall);
        realtime earliest, latest, at;
        earliest = $realtime + ASYNC_LIMIT + GUARD;
        latest = fall - RANGE_SETUP;
        if (latest < earliest)
            return;
        if (pick(0, 1)) begin
            at = clear_of_check(latest - pick(0, 500) / 1000.0);
            if (at >= earliest) begin
                toggle_range_at(at);
                range_at_setup++;
                range_while_up++;
            end
        end
        if (pick(0, 2) == 0) begin
            at = earliest + pick(0, int'((latest - earliest) * 1000.0)) / 1000.0;
            at = clear_of_check(at);
            if (at >= earliest) begin
                toggle_range_at(at);
                range_while_up++;
            end
        end
    endtask

    // Hold PD high for a pulse shorter or longer than one clock period, then
    // release it, in one release of four just before a CLK rise, which gives
    // the sequencer a runt first edge
    task automatic release_pd(input logic short_pulse, input logic above_at_release);
        real  rise_offset;
        real  fall_offset;
        int   periods;
        logic runt;
        rise_offset = offset;
        runt = pick(0, 3) == 0;

        // plan the fall, periods CLK rises from now
        if (short_pulse) begin
            short_pd++;
            if (runt) begin
                fall_offset = PERIOD - pick(int'(RUNT_MIN * 1000.0), int'(RUNT_MAX * 1000.0)) / 1000.0;
                periods = rise_offset + 3.0 <= fall_offset ? 0 : 1;
            end else if (rise_offset <= PERIOD - MARGIN - 3.0
                         && (rise_offset < MARGIN + 3.0 || pick(0, 1))) begin
                periods = 0;
                fall_offset = pick_offset(rise_offset + 3.0, PERIOD - MARGIN);
            end else begin
                periods = 1;
                fall_offset = pick_offset(MARGIN, rise_offset - 3.0);
            end
        end else begin
            long_pd++;
            periods = pick(2, 8);
            if (runt)
                fall_offset = PERIOD - pick(int'(RUNT_MIN * 1000.0), int'(RUNT_MAX * 1000.0)) / 1000.0;
            else
                fall_offset = pick_offset(MARGIN, PERIOD - MARGIN);
        end
        if (runt)
            runt_releases++;
        plan_range_while_up(last_rise() + periods * PERIOD + fall_offset);

        // wait for it
        if (periods > 0) begin
            if (!short_pulse) begin
                next_rise();
                wait_offset(pick_offset(MARGIN, PERIOD - MARGIN));
                ABOVE = pick(0, 1);
                repeat (periods - 2)
                    next_rise();
            end
            next_rise();
        end
        wait_offset(fall_offset);
        ABOVE = above_at_release;
        PD = 1'b0;
        pd_fall_time = $realtime;
    endtask

    // Run one wake-up, period by period, until PD rises again
    real  event_offset [0:9];
    int   event_kind [0:9];
    int   events;

    // An event planned before the PD fall is applied at the fall.
    task automatic add_event(input real at, input int kind);
        event_offset[events] = at > offset ? at : offset;
        event_kind[events] = kind;
        events++;
    endtask

    task automatic run_wakeup();
        int   period;
        logic done;
        logic ready_seen;
        real  swap_offset;
        int   swap_kind;
        real  range_earliest;
        realtime range_due;
        done = 1'b0;
        ready_seen = 1'b0;
        period = 0;

        // one wake-up in three changes RANGE at the end of the hold time
        range_due = pick(0, 2) == 0 ? pd_fall_time + RANGE_HOLD + pick(0, 500) / 1000.0 : -1.0;
        while (!done) begin
            // read the model only after its update at the rise
            if (period > 0) begin
                next_rise();
                wait_offset(MARGIN / 2);
            end

            // set the PD rise once the model is ready
            if (period == 0 && pd_period == 0 && offset > PERIOD - MARGIN - 1.0)
                pd_period = 1;
            if (model_ready && !ready_seen) begin
                ready_seen = 1'b1;
                ready_count++;
                if (step == AFTER_READY)
                    pd_period = period + ready_delay;
            end
            if ((period == PERIOD_LIMIT && pd_period < 0)
                    || (pd_period >= 0 && period > pd_period)) begin
                checks++;
                fail($sformatf("stimulus, wake-up did not reach step %0d", step));
                pd_period = period;
            end

            // gather this period's events
            events = 0;
            if (first_kind == EARLY && period == first_start)
                add_event(first_start_offset, ABOVE_HIGH);
            if (first_kind != NONE && period == first_end)
                add_event(first_end_offset, ABOVE_LOW);
            if (second_kind != NONE && period == second_start)
                add_event(second_start_offset, ABOVE_HIGH);
            if (second_kind != NONE && period == second_end)
                add_event(second_end_offset, ABOVE_LOW);
            if (ready_seen && pick(0, 1))
                add_event(pick_offset(MARGIN, PERIOD - MARGIN), ABOVE_RANDOM);
            if (period == pd_period)
                add_event(pick_offset(offset + 1.0 > MARGIN ? offset + 1.0 : MARGIN,
                                      PERIOD - MARGIN), PD_RISE);

            // RANGE changes with PD low, none within the hold time
            range_earliest = pd_fall_time + RANGE_HOLD - last_rise();
            if (range_due >= 0.0 && range_due - last_rise() < PERIOD) begin
                add_event(range_due - last_rise(), RANGE_AT_HOLD);
                range_due = -1.0;
            end
            if (range_earliest <= PERIOD - MARGIN && pick(0, 3) == 0)
                add_event(pick_offset(range_earliest > MARGIN ? range_earliest : MARGIN,
                                      PERIOD - MARGIN), RANGE_TOGGLE);

            // sort them by offset
            for (int i = 1; i < events; i++)
                for (int j = i; j > 0 && event_offset[j] < event_offset[j - 1]; j--) begin
                    swap_offset = event_offset[j];
                    swap_kind = event_kind[j];
                    event_offset[j] = event_offset[j - 1];
                    event_kind[j] = event_kind[j - 1];
                    event_offset[j - 1] = swap_offset;
                    event_kind[j - 1] = swap_kind;
                end

            // apply them
            for (int i = 0; i < events && !done; i++) begin
                wait_offset(event_offset[i]);
                case (event_kind[i])
                    ABOVE_LOW: ABOVE = 1'b0;
                    ABOVE_HIGH: ABOVE = 1'b1;
                    ABOVE_RANDOM: ABOVE = pick(0, 1);
                    RANGE_TOGGLE, RANGE_AT_HOLD: begin
                        RANGE = ~RANGE;
                        range_while_down++;
                        if (event_kind[i] == RANGE_AT_HOLD)
                            range_at_hold++;
                    end
                    PD_RISE: begin
                        if (above_before_run && !model_ready && model_edges > RUN_EDGE)
                            ignored_above++;
                        PD = 1'b1;
                        done = 1'b1;
                    end
                endcase
            end
            period++;
        end
    endtask

    initial begin
        logic short_pulse;
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        if (!$value$plusargs("wakeups=%d", wakeups))
            wakeups = 200;
        $timeformat(-9, 3, " ns", 0);
        for (int i = 0; i < STEPS; i++)
            step_count[i] = 0;
        $display("wake_seq_tb: seed %0d, %0d wake-ups", seed, wakeups);

        // power down from the unknown start
        offset = PERIOD / 2;
        wait_offset(PERIOD * 3 / 4);
        PD = 1'b1;
        pd_short = 1'b0;

        // wake-ups, each ended by a PD pulse at one step
        for (int number = 1; number <= wakeups; number++) begin
            short_pulse = pd_short;
            plan_wakeup(number);
            step_count[step]++;
            release_pd(short_pulse, first_kind == STALE);
            run_wakeup();
            if (number % (wakeups / 10 > 0 ? wakeups / 10 : 1) == 0)
                $display("wake-up %0d of %0d: %0d checks, %0d failed", number, wakeups, checks,
                         failures);
        end

        // last wake-up to READY with the clock stopped, RANGE changing after READY
        release_pd(1'b0, 1'b1);
        repeat (RUN_EDGE + 4)
            next_rise();
        repeat (4) begin
            next_rise();
            wait_offset(pick_offset(MARGIN, PERIOD - MARGIN));
            RANGE = ~RANGE;
            range_while_down++;
        end
        next_rise();
        wait_offset(PERIOD * 3 / 4);
        check_outputs({5'b11101, model_low}, "final READY");
        check_clock("final READY");
        check_low_held("final READY");

        $display("coverage: %0d release, %0d bias, %0d pump, %0d waiting, %0d after READY",
                 step_count[RELEASE], step_count[BIAS], step_count[PUMP], step_count[WAITING],
                 step_count[AFTER_READY]);
        $display("coverage: %0d short and %0d long PD pulses, %0d READY, %0d early ABOVE ignored",
                 short_pd, long_pd, ready_count, ignored_above);
        $display("coverage: %0d runt first edges, %0d LOW changes", runt_releases, low_changes);
        $display("coverage: %0d RANGE changes with PD high, %0d of them at the setup time",
                 range_while_up, range_at_setup);
        $display("coverage: %0d RANGE changes with PD low, %0d of them at the hold time",
                 range_while_down, range_at_hold);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
