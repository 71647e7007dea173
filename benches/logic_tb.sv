`timescale 1ns / 1fs

module logic_tb;

    localparam real    ClockNs      = 50.0;
    localparam integer SlotClocks   = 10;
    localparam integer StartEdge    = 2;
    localparam integer StopEdge     = 8;
    localparam integer CaptureEdge  = 9;
    localparam integer Watchdog     = 24;
    localparam integer BenchClocks  = 1000;
    localparam real    VlowNominal  = 0.70;
    localparam real    RailSteady   = 1.038;
    localparam real    RoundShortNs = 1.18;
    localparam real    WonHighNs    = 0.58;
    localparam real    FirstWonNs   = 1.3;
    localparam real    LateDoneNs   = 0.2;

    typedef enum {Valid, Invalid, Either} outcome_t;
    typedef enum {DoneAfter, DoneLate, DoneNone} ending_t;

    logic       clk;
    logic       rst_n;
    logic       enable;
    logic       won;
    logic       done;
    logic       model_won;
    logic       model_done;
    logic       driven;
    logic       driven_won;
    logic       driven_done;
    logic       sample;
    logic       start;
    logic       clear_n;
    logic [7:0] code;
    logic       valid;
    logic       invalid;
    real        vrail;
    real        vlow;

    integer  failures;
    string   case_name;
    logic    watching;
    logic    unknown_reported;
    integer  won_rises;
    logic    done_seen;
    real     last_input_edge;
    real     last_rise;
    integer  gated_edges;
    integer  capture_edges;
    real     last_capture;
    real     previous_begin;
    real     expect_begin;
    integer  plan_rounds;
    real     plan_period;
    ending_t plan_ending;
    real     rails [6];
    integer  codes [6];
    integer  counts [8];
    integer  result;
    integer  index;

    liras_digital digital (
        .clk     (clk),
        .rst_n   (rst_n),
        .enable  (enable),
        .won     (won),
        .done    (done),
        .sample  (sample),
        .start   (start),
        .clear_n (clear_n),
        .code    (code),
        .valid   (valid),
        .invalid (invalid)
    );

    liras_model core (
        .vrail  (vrail),
        .vlow   (vlow),
        .sample (sample),
        .start  (start),
        .won    (model_won),
        .done   (model_done)
    );

    // The carry cases replace the model's rounds with the bench's own, at
    // the shortest round of the transistor runs.
    assign won  = driven ? driven_won : model_won;
    assign done = driven ? driven_done : model_done;

    // bench clock, low at time 0 so that the first rise is a real edge
    initial begin
        clk = 1'b0;
        forever #(ClockNs / 2.0) clk = ~clk;
    end

    always @(posedge clk)
        last_rise = $realtime;

    // rounds and done as the counter and the flag should see them
    always @(clear_n)
        if (clear_n !== 1'b1) begin
            won_rises = 0;
            done_seen = 1'b0;
        end

    always @(posedge won)
        if (clear_n === 1'b1)
            won_rises = won_rises + 1;

    always @(posedge done)
        if (clear_n === 1'b1)
            done_seen = 1'b1;

    always @(won or done)
        last_input_edge = $realtime;

    always @(posedge digital.ctrl.gated_clk)
        gated_edges = gated_edges + 1;

    always @(posedge digital.ctrl.capture_clk)
        if (watching) begin
            capture_edges = capture_edges + 1;
            last_capture  = $realtime;
        end

    // rounds of the carry cases
    always @(posedge start)
        if (driven) begin : drive
            real begun;
            integer round;

            begun = $realtime;
            #(FirstWonNs);
            for (round = 0; round < plan_rounds; round = round + 1) begin
                driven_won = 1'b1;
                #(WonHighNs) driven_won = 1'b0;
                #(plan_period - WonHighNs);
            end
            case (plan_ending)
                DoneAfter: driven_done = 1'b1;
                DoneLate: begin
                    #(begun + (StopEdge - StartEdge) * ClockNs - LateDoneNs - $realtime);
                    driven_done = 1'b1;
                end
                default: ;
            endcase
        end

    // start low resets the won and done latches
    always @(negedge start) begin
        disable drive;
        driven_won  = 1'b0;
        driven_done = 1'b0;
    end

    // unknown outputs, once a case
    always @(clk)
        if (watching && !unknown_reported && (^{sample, start, clear_n, code, valid, invalid}) === 1'bx) begin
            fail($sformatf("unknown output (sample %b, start %b, clear_n %b, code %b, valid %b, invalid %b)",
                           sample, start, clear_n, code, valid, invalid));
            unknown_reported = 1'b1;
        end

    // the analog controls move on rising clock edges only, or in reset
    always @(sample or start or clear_n)
        if (watching && rst_n === 1'b1 && $realtime != last_rise)
            fail($sformatf("sample %b, start %b, clear_n %b changed at %.3f ns, between clock edges",
                           sample, start, clear_n, $realtime));

    task automatic fail(input string message);
        failures = failures + 1;
        $display("FAIL %s: %s", case_name, message);
        $fflush();
    endtask

    task automatic begin_case(input string name);
        case_name        = name;
        unknown_reported = 1'b0;
    endtask

    function automatic logic outputs_clear();
        return {sample, start, clear_n, code, valid, invalid} === '0;
    endfunction

    // the bench's own rounds for the next slot
    task automatic drive_next(input integer rounds, input real period, input ending_t ending);
        driven      = 1'b1;
        plan_rounds = rounds;
        plan_period = period;
        plan_ending = ending;
    endtask

    // One slot from the rise of sample to the capture of its code, checked
    // after every edge against the schedule. The expected code and flags
    // come from the won and done edges that the bench saw while clear_n was
    // high. drop_at lowers enable after that edge, joined asks for exactly
    // one slot since the previous rise of sample, and expect_begin, when set,
    // gives the edge at which sample must rise.
    task automatic slot(input real rail, input outcome_t outcome, input integer want_code, input logic joined,
                        input integer drop_at, output integer slot_code);
        integer     clocks;
        integer     edge_index;
        integer     captures_before;
        logic [7:0] held_code;
        logic       held_valid;
        logic       held_invalid;
        logic       want_sample;
        logic       want_start;
        logic       want_clear_n;
        logic       broken;
        logic       want_valid;
        real        begun;

        vrail     = rail;
        slot_code = -1;
        broken    = 1'b0;

        // wait for sample
        clocks = 0;
        @(negedge clk);
        while (sample !== 1'b1 && clocks < Watchdog) begin
            @(negedge clk);
            clocks = clocks + 1;
        end
        if (sample !== 1'b1) begin
            fail($sformatf("no slot began within %0d clocks", Watchdog));
            driven = 1'b0;
            return;
        end
        begun = last_rise;
        if (joined && previous_begin >= 0.0 && begun != previous_begin + SlotClocks * ClockNs)
            fail($sformatf("slot began %.1f ns after the previous one, %.1f ns expected",
                           begun - previous_begin, SlotClocks * ClockNs));
        if (expect_begin >= 0.0 && begun != expect_begin)
            fail($sformatf("slot began at %.1f ns, %.1f ns expected", begun, expect_begin));
        previous_begin  = begun;
        expect_begin    = -1.0;
        held_code       = code;
        held_valid      = valid;
        held_invalid    = invalid;
        captures_before = capture_edges;

        for (edge_index = 0; edge_index <= CaptureEdge; edge_index = edge_index + 1) begin
            // derived clocks settle after the bench's own wake-up on the edge
            if (edge_index > 0)
                @(negedge clk);
            #1;

            want_sample  = edge_index == 0;
            want_clear_n = edge_index != 0;
            want_start   = edge_index >= StartEdge && edge_index < StopEdge;
            if ({sample, start, clear_n} !== {want_sample, want_start, want_clear_n} && !broken) begin
                fail($sformatf("after edge %0d sample %b, start %b, clear_n %b; %b, %b, %b expected",
                               edge_index, sample, start, clear_n, want_sample, want_start, want_clear_n));
                broken = 1'b1;
            end
            if (edge_index == 0 && (digital.count !== '0 || digital.ctrl.done_flag !== 1'b0))
                fail($sformatf("count %b and done flag %b after edge 0, both cleared expected",
                               digital.count, digital.ctrl.done_flag));
            if (edge_index < CaptureEdge && {code, valid, invalid} !== {held_code, held_valid, held_invalid}) begin
                fail($sformatf("code register moved before the capture edge (after edge %0d)", edge_index));
                held_code    = code;
                held_valid   = valid;
                held_invalid = invalid;
            end
            if (digital.ctrl.capture_clk !== (edge_index == CaptureEdge - 1 ? 1'b0 : 1'b1))
                fail($sformatf("code register clock %b in the low phase after edge %0d",
                               digital.ctrl.capture_clk, edge_index));
            if (edge_index == drop_at)
                enable = 1'b0;
        end

        // capture
        want_valid = done_seen && won_rises < 128;
        if (capture_edges - captures_before != 1 || last_capture != begun + CaptureEdge * ClockNs)
            fail($sformatf("%0d code register edges in the slot, the last at %.1f ns; one at edge %0d expected",
                           capture_edges - captures_before, last_capture, CaptureEdge));
        if (last_input_edge > begun + StopEdge * ClockNs)
            fail($sformatf("won or done moved at %.3f ns, after start fell", last_input_edge));
        if (won_rises > 255)
            fail($sformatf("%0d rounds, more than the counter holds", won_rises));
        if (code !== won_rises[7:0])
            fail($sformatf("code %0d, %0d won edges", code, won_rises));
        if (valid !== want_valid || invalid !== !want_valid)
            fail($sformatf("valid %b and invalid %b, %b and %b expected (done %b, %0d rounds)",
                           valid, invalid, want_valid, !want_valid, done_seen, won_rises));
        if (outcome == Valid && valid !== 1'b1)
            fail($sformatf("conversion flagged invalid (done %b, %0d rounds)", done_seen, won_rises));
        if (outcome == Invalid && invalid !== 1'b1)
            fail($sformatf("conversion not flagged invalid (done %b, %0d rounds)", done_seen, won_rises));
        if (want_code >= 0 && code !== want_code)
            fail($sformatf("code %0d, %0d expected", code, want_code));
        slot_code = code;
        driven    = 1'b0;
        $display("slot %s: code %0d, valid %b, invalid %b (%0d won edges, done %b)",
                 case_name, code, valid, invalid, won_rises, done_seen);
    endtask

    // Once enable has fallen, the slot's edge 10 ends it, and neither a
    // slot nor a controller clock follows.
    task automatic idle(input integer clocks);
        integer     edges_before;
        logic [9:0] held;
        logic       reported;

        @(negedge clk);
        if ({sample, start, clear_n} !== 3'b000)
            fail($sformatf("after the slot sample %b, start %b, clear_n %b; idle expected", sample, start, clear_n));
        held         = {code, valid, invalid};
        edges_before = gated_edges;
        reported     = 1'b0;
        repeat (clocks) begin
            @(negedge clk);
            #1;
            if (({sample, start, clear_n} !== 3'b000 || {code, valid, invalid} !== held
                 || digital.ctrl.capture_clk !== 1'b1) && !reported) begin
                fail("outputs or the code register clock moved while idle");
                reported = 1'b1;
            end
        end
        if (gated_edges != edges_before)
            fail($sformatf("controller clock ran %0d edges while idle", gated_edges - edges_before));
    endtask

    // enable raised between edges: the slot begins on the third edge after
    task automatic wake;
        @(negedge clk);
        #(ClockNs / 5.0) enable = 1'b1;
        expect_begin = last_rise + 3.0 * ClockNs;
    endtask

    // Reset asserted after the given edge of a slot clears every output, the
    // counter and the flag at once and holds them. After its release the
    // next slot begins on the third edge.
    task automatic reset_after_edge(input real rail, input integer edge_index);
        integer clocks;
        logic   reported;

        vrail  = rail;
        clocks = 0;
        @(negedge clk);
        while (sample !== 1'b1 && clocks < Watchdog) begin
            @(negedge clk);
            clocks = clocks + 1;
        end
        if (sample !== 1'b1) begin
            fail("no slot began");
            return;
        end
        repeat (edge_index) @(negedge clk);
        if (edge_index >= StartEdge && edge_index < StopEdge && (done !== 1'b0 || won_rises == 0))
            fail($sformatf("reset missed the conversion (done %b, %0d rounds)", done, won_rises));

        #(ClockNs / 4.0) rst_n = 1'b0;
        #1;
        if (!outputs_clear() || digital.count !== '0 || digital.ctrl.done_flag !== 1'b0)
            fail($sformatf("not cleared by reset (sample %b, start %b, clear_n %b, code %b, valid %b, invalid %b, count %b, flag %b)",
                           sample, start, clear_n, code, valid, invalid, digital.count, digital.ctrl.done_flag));
        if (won !== 1'b0 || done !== 1'b0)
            fail($sformatf("model still converting in reset (won %b, done %b)", won, done));

        reported = 1'b0;
        repeat (4) begin
            @(negedge clk);
            #1;
            if ((!outputs_clear() || digital.ctrl.capture_clk !== 1'b1) && !reported) begin
                fail("outputs or the code register clock moved while reset was held");
                reported = 1'b1;
            end
        end
        #(ClockNs / 4.0 - 1.0) rst_n = 1'b1;
        expect_begin = last_rise + 3.0 * ClockNs;
    endtask

    initial begin
        failures         = 0;
        watching         = 1'b0;
        unknown_reported = 1'b0;
        won_rises        = 0;
        done_seen        = 1'b0;
        last_input_edge  = 0.0;
        last_rise        = 0.0;
        gated_edges      = 0;
        capture_edges    = 0;
        last_capture     = -1.0;
        previous_begin   = -1.0;
        expect_begin     = -1.0;
        driven           = 1'b0;
        driven_won       = 1'b0;
        driven_done      = 1'b0;
        plan_rounds      = 0;
        plan_period      = RoundShortNs;
        plan_ending      = DoneAfter;
        rails            = '{0.85, 0.944, 1.038, 1.132, 1.226, 1.32};
        counts           = '{3, 4, 15, 16, 63, 64, 127, 128};
        rst_n            = 1'b1;
        enable           = 1'b0;
        vrail            = RailSteady;
        vlow             = VlowNominal;

        // power-up reset
        begin_case("power-up reset");
        #(ClockNs / 5.0) rst_n = 1'b0;
        watching = 1'b1;
        repeat (3) @(negedge clk);
        if (!outputs_clear())
            fail("outputs not cleared by reset");
        rst_n = 1'b1;

        begin_case("idle before enable");
        idle(8);
        wake();

        // code sweep, back to back
        for (index = 0; index < 6; index = index + 1) begin
            begin_case($sformatf("rail %.3f V", rails[index]));
            slot(rails[index], Valid, -1, index > 0, -1, codes[index]);
            if (index > 0 && codes[index] <= codes[index - 1])
                fail($sformatf("code %0d at %.3f V does not rise above %0d at %.3f V",
                               codes[index], rails[index], codes[index - 1], rails[index - 1]));
        end
        if (codes[0] < 1)
            fail("no round won at 0.850 V");

        // Past the converter's range the count passes 127. At the typical fit
        // done still comes in time at 1.85 V, so only the count flags that
        // code, while the 2.2 V slot also runs into the time-out.
        begin_case("rail 1.850 V over range");
        slot(1.85, Invalid, -1, 1'b1, -1, result);
        begin_case("rail 2.200 V over range");
        slot(2.2, Invalid, -1, 1'b1, -1, result);
        begin_case("after rail over range");
        slot(RailSteady, Valid, -1, 1'b1, -1, result);

        // bad inputs, each followed by a normal slot
        begin_case("rail at 0 V");
        slot(0.0, Valid, 0, 1'b1, -1, result);
        begin_case("after rail at 0 V");
        slot(RailSteady, Valid, -1, 1'b1, -1, result);

        begin_case("vlow missing");
        vlow = 0.0;
        slot(1.132, Invalid, -1, 1'b1, -1, result);
        vlow = VlowNominal;
        begin_case("after vlow missing");
        slot(RailSteady, Valid, -1, 1'b1, -1, result);

        begin_case("rail 0.500 V below vlow");
        slot(0.5, Valid, 0, 1'b1, -1, result);
        begin_case("after rail below vlow");
        slot(RailSteady, Valid, -1, 1'b1, -1, result);

        begin_case("rail and vlow at 0 V");
        vlow = 0.0;
        slot(0.0, Invalid, 0, 1'b1, -1, result);
        vlow = VlowNominal;
        begin_case("after rail and vlow at 0 V");
        slot(RailSteady, Valid, -1, 1'b1, -1, result);

        // counter carries at the shortest round
        for (index = 0; index < 8; index = index + 1) begin
            begin_case($sformatf("%0d rounds of %.2f ns", counts[index], RoundShortNs));
            drive_next(counts[index], RoundShortNs, DoneAfter);
            if (counts[index] < 128)
                slot(RailSteady, Valid, counts[index], 1'b1, -1, result);
            else
                slot(RailSteady, Invalid, counts[index], 1'b1, -1, result);
        end

        begin_case($sformatf("rounds of %.2f ns to the end of the window", RoundShortNs));
        drive_next(1000, RoundShortNs, DoneNone);
        slot(RailSteady, Invalid, 254, 1'b1, -1, result);

        begin_case("50 rounds without done");
        drive_next(50, RoundShortNs, DoneNone);
        slot(RailSteady, Invalid, 50, 1'b1, -1, result);

        begin_case("done at the end of the window");
        drive_next(127, 2.34, DoneLate);
        slot(RailSteady, Valid, 127, 1'b1, -1, result);

        begin_case("after the carry cases");
        slot(RailSteady, Valid, -1, 1'b1, -1, result);

        // A slot completes and captures whatever enable does. Enable seen low
        // at edge 8 ends the run after it, since the synchroniser gives the
        // decision on edge 10.
        begin_case("enable dropped in a slot");
        slot(1.132, Valid, -1, 1'b1, 3, result);
        idle(20);
        wake();
        begin_case("after enable dropped");
        slot(RailSteady, Valid, -1, 1'b0, -1, result);

        begin_case("enable dropped after edge 8");
        slot(1.132, Valid, -1, 1'b1, StopEdge, result);
        begin_case("after a late drop of enable");
        slot(RailSteady, Valid, -1, 1'b1, -1, result);
        idle(4);
        wake();
        begin_case("after enable returned");
        slot(RailSteady, Valid, -1, 1'b0, -1, result);

        // reset clears everything, also the capture that was due
        begin_case("reset in a conversion");
        reset_after_edge(1.32, 4);
        begin_case("after reset in a conversion");
        slot(RailSteady, Valid, -1, 1'b0, -1, result);

        begin_case("reset before the capture edge");
        reset_after_edge(1.32, StopEdge);
        begin_case("after reset before the capture edge");
        slot(RailSteady, Valid, -1, 1'b0, -1, result);

        begin_case("back to back 1.320 V");
        slot(1.32, Valid, -1, 1'b1, -1, result);
        begin_case("back to back 0.850 V");
        slot(0.85, Valid, -1, 1'b1, -1, result);
        begin_case("back to back 1.320 V again");
        slot(1.32, Valid, -1, 1'b1, -1, result);

        $display("failures = %0d", failures);
        $finish;
    end

    // bench time-out, in bench clocks
    initial begin
        repeat (BenchClocks) @(posedge clk);
        fail($sformatf("bench did not finish within %0d clocks", BenchClocks));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
