module liras_logic (
    input  logic [4:0]  inputs,
    output logic [12:0] outputs
);

    logic       won;
    logic       done;
    logic       enable;
    logic       rst_n;
    logic       clk;
    logic       sample;
    logic       start;
    logic       clear_n;
    logic [7:0] code;
    logic       valid;
    logic       invalid;

    // d_cosim connects the first node of each vector to its most significant
    // bit, so the a-device lists the nodes in the order of these concatenations.
    assign {won, done, enable, rst_n, clk} = inputs;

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

endmodule
