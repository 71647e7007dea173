`timescale 1ps / 1ps

module power_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic       won = 1'b0;
    logic       done = 1'b0;
    logic       sample;
    logic       start;
    logic       clear_n;
    logic [7:0] code;
    logic       valid;
    logic       invalid;
    logic       span_end = 1'b0;

    longint      begin_ps;
    longint      stop_ps;
    longint      at_ps;
    integer      file;
    integer      level;
    integer      status;
    reg [8*8:1]  name;

    // routed netlist
    liras_digital dut (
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

    // input edges of the transistor run
    initial begin
        file = $fopen("stimulus.txt", "r");
        if (file == 0)
            $fatal(1, "power_tb: cannot open stimulus.txt");
        while (!$feof(file)) begin
            status = $fscanf(file, "%d %s %d\n", at_ps, name, level);
            if (status != 3)
                $fatal(1, "power_tb: garbled line in stimulus.txt");
            if (at_ps < $time)
                $fatal(1, "power_tb: stimulus out of time order at %0d ps", at_ps);
            #(at_ps - $time);
            case (name)
                "clk":    clk = level[0];
                "rst_n":  rst_n = level[0];
                "enable": enable = level[0];
                "won":    won = level[0];
                "done":   done = level[0];
                default:  $fatal(1, "power_tb: unknown input %0s", name);
            endcase
        end
    end

    // Two levels reach the ports of every cell, which are the pins that OpenSTA annotates.
    // span_end marks the end of the window, since the VCD's span runs to its last change.
    initial begin
        if (!$value$plusargs("begin=%d", begin_ps) || !$value$plusargs("stop=%d", stop_ps))
            $fatal(1, "power_tb: give +begin=PS and +stop=PS");
        if (stop_ps <= begin_ps)
            $fatal(1, "power_tb: the window is empty");
        #(begin_ps);
        $dumpfile("power.vcd");
        $dumpvars(2, dut);
        $dumpvars(1, span_end);
        #(stop_ps - begin_ps);
        span_end = 1'b1;
        $finish;
    end

    // outputs, compared with the co-simulated RTL of the transistor run
    task automatic show;
        $display("out %0d %b %b %b %b %b %b", $time, sample, start, clear_n, code, valid, invalid);
    endtask

    initial #1 show;

    always @(sample or start or clear_n or code or valid or invalid)
        show;

endmodule
