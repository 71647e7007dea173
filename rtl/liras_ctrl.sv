module liras_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       done,
    input  logic [7:0] count,
    output logic       sample,
    output logic       start,
    output logic       clear_n,
    output logic [7:0] code,
    output logic       valid,
    output logic       invalid
);

    localparam int SlotClocks  = 10;
    localparam int StartEdge   = 2;
    localparam int StopEdge    = 8;
    localparam int CaptureEdge = 9;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] enable_sync;
    logic       gate_open;
    logic       gate_latch;
    logic       gated_clk;
    logic       active;
    logic [3:0] phase;
    logic       next_active;
    logic [3:0] next_phase;
    logic       done_flag;
    logic       capture_open;
    logic       capture_hold;
    logic       capture_clk;

    // reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // The enable synchroniser leaves reset with rst_n, not with reset_n, so
    // that it fills alongside the reset synchroniser and the first slot
    // begins on the third clock after rst_n and enable rise.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            enable_sync <= '0;
        else
            enable_sync <= {enable_sync[0], enable};
    end

    // controller clock gate, closed while idle
    assign gate_open = enable_sync[1] | active;

    always_latch begin
        if (!clk)
            gate_latch = gate_open;
    end

    assign gated_clk = clk & gate_latch;

    // slot sequence, phase n after edge n
    always_comb begin
        if (!active || phase == 4'(SlotClocks - 1)) begin
            next_active = enable_sync[1];
            next_phase  = '0;
        end else begin
            next_active = 1'b1;
            next_phase  = phase + 4'd1;
        end
    end

    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            active <= 1'b0;
            phase  <= '0;
        end else begin
            active <= next_active;
            phase  <= next_phase;
        end
    end

    // analog controls
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            sample  <= 1'b0;
            clear_n <= 1'b0;
            start   <= 1'b0;
        end else begin
            sample  <= next_active && next_phase == '0;
            clear_n <= next_active && next_phase != '0;
            start   <= next_active && next_phase >= 4'(StartEdge) && next_phase < 4'(StopEdge);
        end
    end

    // done flag, cleared with the counter
    always_ff @(posedge done or negedge clear_n) begin
        if (!clear_n)
            done_flag <= 1'b0;
        else
            done_flag <= 1'b1;
    end

    // The code register's gate runs on the bench clock itself rather than on
    // the gated clock, so that the first clock of a reset sets it to hold.
    // Its clock is parked high, which keeps the registers' master latches
    // closed while the count moves.
    assign capture_open = active && phase == 4'(CaptureEdge - 1);

    always_latch begin
        if (clk)
            capture_hold = ~capture_open;
    end

    assign capture_clk = clk | capture_hold;

    // code register
    always_ff @(posedge capture_clk or negedge reset_n) begin
        if (!reset_n) begin
            code    <= '0;
            valid   <= 1'b0;
            invalid <= 1'b0;
        end else begin
            code    <= count;
            valid   <= done_flag & ~count[7];
            invalid <= ~done_flag | count[7];
        end
    end

endmodule
