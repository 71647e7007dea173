`timescale 1ns / 1fs

module logic_tb;

    localparam real    ClockNs       = 25.0;
    localparam integer SlotClocks    = 20;
    localparam integer SampleClocks  = 4;
    localparam integer ConvertClocks = 12;
    localparam integer Watchdog      = 24;
    localparam integer BenchClocks   = 2000;
    localparam real    VlowNominal   = 0.70;
    localparam real    RailSteady    = 1.038;

    typedef enum {Valid, Invalid, Either} outcome_t;

    logic       clk;
    logic       rst_n;
    logic       enable;
    logic       won;
    logic       done;
    logic       sample;
    logic       start;
    logic       clear_n;
    logic [7:0] code;
    logic       valid;
    logic       invalid;
    real        vrail;
    real        vlow;

    integer failures;
    string  case_name;
    logic   watching;
    logic   unknown_reported;
    integer won_rises;
    integer edges_after_start;
    integer done_edge;
    integer gated_edges;
    real    previous_begin;
    real    rails [6];
    integer codes [6];
    integer result;
    integer index;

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
        .won    (won),
        .done   (done)
    );

    // bench clock, low at time 0 so that the first rise is a real edge
    initial begin
        clk = 1'b0;
        forever #(ClockNs / 2.0) clk = ~clk;
    end

    // the model's rounds and done, counted in bench clocks after start
    always @(posedge start) begin
        won_rises         = 0;
        edges_after_start = 0;
        done_edge         = 0;
    end

    always @(posedge won)
        won_rises = won_rises + 1;

    // This block reads start and done before the controller's flops update
    // on the same edge, so edge n is the n-th synchroniser sample after start.
    always @(posedge clk)
        if (start === 1'b1) begin
            edges_after_start = edges_after_start + 1;
            if (done === 1'b1 && done_edge == 0)
                done_edge = edges_after_start;
        end

    always @(posedge digital.ctrl.gated_clk)
        gated_edges = gated_edges + 1;

    // unknown outputs, once a case
    always @(clk)
        if (watching && !unknown_reported && (^{sample, start, clear_n, code, valid, invalid}) === 1'bx) begin
            fail($sformatf("unknown output (sample %b, start %b, clear_n %b, code %b, valid %b, invalid %b)",
                           sample, start, clear_n, code, valid, invalid));
            unknown_reported = 1'b1;
        end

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

    // One slot from the rise of sample to the capture of its code, with the
    // rail set beforehand. The expected code and flags come from the won
    // edges and the done edge seen in this slot. drop_at lowers enable that
    // many clocks after start, and joined asks for exactly one slot length
    // since the previous rise of sample.
    task automatic slot(input real rail, input outcome_t outcome, input integer want_code, input logic joined,
                        input integer drop_at, output integer slot_code);
        integer clocks;
        integer sample_clocks;
        integer open_clocks;
        integer start_clocks;
        integer expected_clocks;
        logic   in_time;
        logic   want_valid;
        logic   sequence_broken;
        real    begun;

        vrail     = rail;
        slot_code = -1;
        sequence_broken = 1'b0;

        // wait for sample
        clocks = 0;
        @(negedge clk);
        while (sample !== 1'b1 && clocks < Watchdog) begin
            @(negedge clk);
            clocks = clocks + 1;
        end
        if (sample !== 1'b1) begin
            fail($sformatf("no slot began within %0d clocks", Watchdog));
            return;
        end
        begun = $realtime;
        if (joined && previous_begin >= 0.0 && (begun - previous_begin < SlotClocks * ClockNs - 0.001
                                                || begun - previous_begin > SlotClocks * ClockNs + 0.001))
            fail($sformatf("slot began %.1f ns after the previous one, %.1f ns expected",
                           begun - previous_begin, SlotClocks * ClockNs));
        previous_begin = begun;

        // sampling
        sample_clocks = 0;
        while (sample === 1'b1 && sample_clocks <= SampleClocks + 2) begin
            if ((start !== 1'b0 || clear_n !== 1'b0) && !sequence_broken) begin
                fail($sformatf("start %b and clear_n %b while sampling", start, clear_n));
                sequence_broken = 1'b1;
            end
            sample_clocks = sample_clocks + 1;
            @(negedge clk);
        end
        if (sample_clocks != SampleClocks)
            fail($sformatf("sample high for %0d clocks, %0d expected", sample_clocks, SampleClocks));

        // switch open before start
        open_clocks = 0;
        while (sample === 1'b0 && start === 1'b0 && open_clocks <= 3) begin
            if (clear_n !== 1'b1 && !sequence_broken) begin
                fail("counter still cleared in the clock before start");
                sequence_broken = 1'b1;
            end
            open_clocks = open_clocks + 1;
            @(negedge clk);
        end
        if (start !== 1'b1) begin
            fail($sformatf("start did not rise %0d clocks after sample fell", open_clocks));
            return;
        end
        if (open_clocks != 1)
            fail($sformatf("start rose %0d clocks after sample fell, 1 expected", open_clocks));

        // conversion
        start_clocks = 0;
        while (start === 1'b1 && start_clocks <= SlotClocks) begin
            if ((sample !== 1'b0 || clear_n !== 1'b1) && !sequence_broken) begin
                fail($sformatf("sample %b and clear_n %b while converting", sample, clear_n));
                sequence_broken = 1'b1;
            end
            if (start_clocks == drop_at)
                enable = 1'b0;
            start_clocks = start_clocks + 1;
            @(negedge clk);
        end
        if (start !== 1'b0) begin
            fail($sformatf("start %b after %0d clocks, the controller hangs", start, start_clocks));
            return;
        end

        // capture
        in_time         = done_edge >= 1 && done_edge <= ConvertClocks;
        expected_clocks = in_time ? done_edge + 2 : ConvertClocks + 2;
        want_valid      = in_time && won_rises < 128;
        if (start_clocks != expected_clocks)
            fail($sformatf("start high for %0d clocks, %0d expected with done at edge %0d",
                           start_clocks, expected_clocks, done_edge));
        if (code !== won_rises[7:0])
            fail($sformatf("code %0d, the model won %0d rounds", code, won_rises));
        if (valid !== want_valid || invalid !== !want_valid)
            fail($sformatf("valid %b and invalid %b, %b and %b expected (done at edge %0d, %0d rounds)",
                           valid, invalid, want_valid, !want_valid, done_edge, won_rises));
        if (clear_n !== 1'b0)
            fail("counter not cleared after the capture");
        if (outcome == Valid && valid !== 1'b1)
            fail($sformatf("conversion flagged invalid (done at edge %0d, %0d rounds)", done_edge, won_rises));
        if (outcome == Invalid && invalid !== 1'b1)
            fail($sformatf("conversion not flagged invalid (done at edge %0d, %0d rounds)", done_edge, won_rises));
        if (want_code >= 0 && code !== want_code)
            fail($sformatf("code %0d, %0d expected", code, want_code));
        slot_code = code;
    endtask

    // no slot and no controller clock while enable is low
    task automatic idle(input integer clocks);
        integer edges_before;
        logic   reported;

        reported = 1'b0;
        repeat (SlotClocks) @(negedge clk)
            if ((sample !== 1'b0 || start !== 1'b0) && !reported) begin
                fail("slot ran on after enable fell");
                reported = 1'b1;
            end
        edges_before = gated_edges;
        repeat (clocks) @(negedge clk)
            if ((sample !== 1'b0 || start !== 1'b0) && !reported) begin
                fail("slot began while enable was low");
                reported = 1'b1;
            end
        if (gated_edges != edges_before)
            fail($sformatf("controller clock ran %0d edges while idle", gated_edges - edges_before));
    endtask

    // reset asserted a few clocks into the next conversion, then released
    task automatic reset_in_conversion(input real rail, input integer after);
        integer clocks;
        logic   reported;

        vrail = rail;
        clocks = 0;
        @(negedge clk);
        while (start !== 1'b1 && clocks < SlotClocks + Watchdog) begin
            @(negedge clk);
            clocks = clocks + 1;
        end
        if (start !== 1'b1) begin
            fail("no conversion began");
            return;
        end
        repeat (after) @(negedge clk);
        if (done !== 1'b0 || won_rises == 0)
            fail($sformatf("reset missed the conversion (done %b, %0d rounds)", done, won_rises));

        #(ClockNs / 4.0) rst_n = 1'b0;
        #1;
        if (!outputs_clear())
            fail($sformatf("outputs not cleared by reset (sample %b, start %b, clear_n %b, code %b, valid %b, invalid %b)",
                           sample, start, clear_n, code, valid, invalid));
        if (won !== 1'b0 || done !== 1'b0)
            fail($sformatf("model still converting in reset (won %b, done %b)", won, done));

        reported = 1'b0;
        repeat (4) @(negedge clk)
            if (!outputs_clear() && !reported) begin
                fail("outputs moved while reset was held");
                reported = 1'b1;
            end
        #(ClockNs / 4.0) rst_n = 1'b1;
    endtask

    initial begin
        failures         = 0;
        watching         = 1'b0;
        unknown_reported = 1'b0;
        won_rises        = 0;
        edges_after_start = 0;
        done_edge        = 0;
        gated_edges      = 0;
        previous_begin   = -1.0;
        rails            = '{0.85, 0.944, 1.038, 1.132, 1.226, 1.32};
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
        enable = 1'b1;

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
        slot(1.85, Either, -1, 1'b1, -1, result);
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

        // The slot under way must finish before the controller idles.
        begin_case("enable dropped in a slot");
        slot(1.132, Valid, -1, 1'b1, 3, result);
        idle(20);
        enable = 1'b1;
        begin_case("after enable dropped");
        slot(RailSteady, Valid, -1, 1'b0, -1, result);

        begin_case("reset in a conversion");
        reset_in_conversion(1.32, 3);
        begin_case("after reset in a conversion");
        slot(RailSteady, Valid, -1, 1'b0, -1, result);

        begin_case("back to back 1.320 V");
        slot(1.32, Valid, -1, 1'b1, -1, result);
        begin_case("back to back 0.850 V");
        slot(0.85, Valid, -1, 1'b1, -1, result);
        begin_case("back to back 1.320 V again");
        slot(1.32, Valid, -1, 1'b1, -1, result);

        begin_case("rail and vlow at 0 V");
        vlow = 0.0;
        slot(0.0, Invalid, 0, 1'b1, -1, result);
        vlow = VlowNominal;
        begin_case("after rail and vlow at 0 V");
        slot(RailSteady, Valid, -1, 1'b1, -1, result);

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
