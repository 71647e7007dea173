module liras_counter (
    input  logic       won,
    input  logic       clear_n,
    output logic [7:0] count
);

    logic [1:0] prescale;
    logic [5:0] upper;
    logic       carry_open;
    logic       upper_clk;

    // prescaler on every round
    always_ff @(posedge won or negedge clear_n) begin
        if (!clear_n)
            prescale <= '0;
        else
            prescale <= prescale + 2'd1;
    end

    // The upper bits see only every fourth won edge, so their paths are
    // timed over four rounds (multicycle). The gate opens while won is low.
    always_latch begin
        if (!won)
            carry_open = &prescale;
    end

    assign upper_clk = won & carry_open;

    always_ff @(posedge upper_clk or negedge clear_n) begin
        if (!clear_n)
            upper <= '0;
        else
            upper <= upper + 6'd1;
    end

    assign count = {upper, prescale};

endmodule
