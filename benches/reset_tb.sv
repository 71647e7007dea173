`timescale 1ns / 1ps

module reset_tb;

    localparam real    ClockNs   = 50.0;
    localparam integer RunClocks = 45;
    localparam integer Outputs   = 13;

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

    logic [Outputs-1:0] outputs;
    logic [Outputs-1:0] unknown;
    logic               checking;
    integer             conversions;
    integer             captures;
    integer             bit_index;

    // registers inside are left at Icarus's X until reset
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

    assign outputs = {code, valid, invalid, clear_n, start, sample};

    function automatic string output_name(input integer index);
        case (index)
            0:       return "sample";
            1:       return "start";
            2:       return "clear_n";
            3:       return "invalid";
            4:       return "valid";
            default: return $sformatf("code[%0d]", index - 5);
        endcase
    endfunction

    initial begin
        clk = 1'b0;
        forever #(ClockNs / 2.0) clk = ~clk;
    end

    // Each conversion gets a few more won pulses than the one before, and
    // every third one no done, so that it ends by time-out.
    always @(posedge start) begin
        conversions = conversions + 1;
        repeat (4 * conversions + 1) begin
            #2 won = 1'b1;
            #1 won = 1'b0;
        end
        if (conversions % 3 != 0)
            #1 done = 1'b1;
    end

    always @(negedge start) begin
        done = 1'b0;
        if (rst_n)
            captures = captures + 1;
    end

    // unknown outputs at every clock edge once reset is asserted
    always @(clk)
        if (checking)
            for (bit_index = 0; bit_index < Outputs; bit_index = bit_index + 1)
                if ((outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) && !unknown[bit_index]) begin
                    unknown[bit_index] = 1'b1;
                    $display("FAIL %s is %b at %0.1f ns", output_name(bit_index), outputs[bit_index], $realtime);
                end

    initial begin
        rst_n       = 1'b1;
        enable      = 1'b1;
        won         = 1'b0;
        done        = 1'b0;
        checking    = 1'b0;
        unknown     = '0;
        conversions = 0;
        captures    = 0;

        #(2 * ClockNs + 3.0) rst_n = 1'b0;
        checking = 1'b1;
        #(3 * ClockNs) rst_n = 1'b1;

        repeat (RunClocks) @(posedge clk);
        if (conversions < 2 || captures < 2)
            $fatal(1, "reset_tb: %0d conversions and %0d captures, at least two slots needed", conversions, captures);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
