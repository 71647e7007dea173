module liras_counter (
    input  logic       won,
    input  logic       clear_n,
    output logic [7:0] count
);

    logic [1:0] prescale;
    logic [1:0] middle;
    logic [3:0] upper;
    logic       open_middle;
    logic       clock_middle;
    logic       open_upper;
    logic       clock_upper;

    // prescaler, every round
    always_ff @(posedge won or negedge clear_n) begin
        if (!clear_n)
            prescale <= '0;
        else
            prescale <= prescale + 2'd1;
    end

    // Each gate's latch is transparent while its clock is low and holds the
    // carry through the high phase. Open while the clock is high, it would
    // follow the carry as it changes within the pulse and pass extra edges.
    always_latch begin
        if (!won)
            open_middle = &prescale;
    end

    assign clock_middle = won & open_middle;

    // bits 2 and 3, every fourth round
    always_ff @(posedge clock_middle or negedge clear_n) begin
        if (!clear_n)
            middle <= '0;
        else
            middle <= middle + 2'd1;
    end

    always_latch begin
        if (!clock_middle)
            open_upper = &middle;
    end

    assign clock_upper = clock_middle & open_upper;

    // bits 4 to 7, every sixteenth round
    always_ff @(posedge clock_upper or negedge clear_n) begin
        if (!clear_n)
            upper <= '0;
        else
            upper <= upper + 4'd1;
    end

    assign count = {upper, middle, prescale};

endmodule
