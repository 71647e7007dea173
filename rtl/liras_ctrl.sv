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

    localparam int SlotClocks   = 20;
    localparam int SampleClocks = 4;
    localparam int OpenPhase    = SampleClocks;
    localparam int StartPhase   = OpenPhase + 1;
    localparam int LastPhase    = SlotClocks - 1;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] enable_sync;
    logic       gate_open;
    logic       gate_latch;
    logic       gated_clk;
    logic       active;
    logic [4:0] phase;
    logic [1:0] done_sync;
    logic       next_active;
    logic [4:0] next_phase;
    logic       done_seen;
    logic       timeout;

    // reset release and enable, on the free-running clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            enable_sync <= '0;
        else
            enable_sync <= {enable_sync[0], enable};
    end

    // clock gate
    assign gate_open = enable_sync[1] | active;

    always_latch begin
        if (!clk)
            gate_latch = gate_open;
    end

    assign gated_clk = clk & gate_latch;

    // slot sequence
    always_comb begin
        if (!active || phase == 5'(LastPhase)) begin
            next_active = enable_sync[1];
            next_phase  = '0;
        end else begin
            next_active = 1'b1;
            next_phase  = phase + 5'd1;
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

    // done synchroniser
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n)
            done_sync <= '0;
        else
            done_sync <= {done_sync[0], done};
    end

    // A conversion ends at the first edge that sees done through the
    // synchroniser, and at the latest on the edge into the last phase, so
    // done must rise within the twelve clocks after start.
    assign done_seen = start & done_sync[1];
    assign timeout   = start & ~done_sync[1] & (next_phase == 5'(LastPhase));

    // analog controls
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            sample  <= 1'b0;
            clear_n <= 1'b0;
            start   <= 1'b0;
        end else begin
            sample <= next_active & (next_phase < 5'(SampleClocks));

            if (done_seen || timeout || !next_active) begin
                clear_n <= 1'b0;
                start   <= 1'b0;
            end else if (next_phase == 5'(OpenPhase)) begin
                clear_n <= 1'b1;
            end else if (next_phase == 5'(StartPhase)) begin
                start <= 1'b1;
            end
        end
    end

    // Codes above 127 lie outside the converter's range and are flagged
    // invalid. The code register takes the count at every end of conversion.
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            code    <= '0;
            valid   <= 1'b0;
            invalid <= 1'b0;
        end else if (done_seen || timeout) begin
            code    <= count;
            valid   <= done_seen & ~count[7];
            invalid <= timeout | count[7];
        end
    end

endmodule
