`timescale 1ns / 1fs

// Conversions of the real-number model from +rail_first to +rail_last in
// steps of +rail_step (volts), timed as the transistor conversion bench
// times its one conversion: sample from 1.5 to 35 ns, start at 85 ns.
module model_tb;

    real  vrail;
    real  vlow;
    logic sample;
    logic start;
    logic won;
    logic done;

    real    rail_first;
    real    rail_last;
    real    rail_step;
    real    started_at;
    real    vhigh;
    integer rails;
    integer index;
    integer code;
    logic   counting;

    liras_model core (
        .vrail  (vrail),
        .vlow   (vlow),
        .sample (sample),
        .start  (start),
        .won    (won),
        .done   (done)
    );

    always @(posedge won)
        if (counting)
            code = code + 1;

    initial begin
        if (!$value$plusargs("rail_first=%f", rail_first) || !$value$plusargs("rail_last=%f", rail_last)
                || !$value$plusargs("rail_step=%f", rail_step) || !$value$plusargs("vlow=%f", vlow))
            $fatal(1, "model_tb: give +rail_first, +rail_last, +rail_step and +vlow");
        if (rail_step <= 0.0 || rail_last < rail_first)
            $fatal(1, "model_tb: the rails do not run upward");

        rails  = $rtoi((rail_last - rail_first) / rail_step + 0.5) + 1;
        sample = 1'b0;
        start  = 1'b0;
        vrail  = rail_first;
        counting = 1'b0;

        for (index = 0; index < rails; index = index + 1) begin
            vrail = rail_first + index * rail_step;
            code  = 0;
            #1.5  sample = 1'b1;
            #33.5 sample = 1'b0;
            vhigh = core.vsense;
            #50   start = 1'b1;
            started_at = $realtime;
            counting = 1'b1;

            // a conversion without done within the 300 ns of start times out
            fork : wait_done
                wait (done);
                #300 ;
            join_any
            disable wait_done;

            if (done)
                $display("conversion %.4f %0d %.6f %.6f %.6f %.3f", vrail, code, vhigh, core.vsense_launch,
                         core.vlow_int, $realtime - started_at);
            else
                $display("timeout %.4f %0d", vrail, code);
            counting = 1'b0;
            #5 start = 1'b0;
            #100 ;
        end
        $display("model_tb: %0d rails", rails);
        $finish;
    end

endmodule
