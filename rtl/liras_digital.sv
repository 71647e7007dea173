module liras_digital (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       won,
    input  logic       done,
    output logic       sample,
    output logic       start,
    output logic       clear_n,
    output logic [7:0] code,
    output logic       valid,
    output logic       invalid
);

    logic [7:0] count;

    liras_ctrl ctrl (
        .clk     (clk),
        .rst_n   (rst_n),
        .enable  (enable),
        .done    (done),
        .count   (count),
        .sample  (sample),
        .start   (start),
        .clear_n (clear_n),
        .code    (code),
        .valid   (valid),
        .invalid (invalid)
    );

    liras_counter counter (
        .won     (won),
        .clear_n (clear_n),
        .count   (count)
    );

endmodule
