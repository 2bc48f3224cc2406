module reset_seq #(
    parameter int WAIT_CYCLES = 32
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic restart,
    input  logic restore,
    output logic waiting,
    output logic start_search,
    output logic start_restore,
    output logic halt
);

    localparam logic [1:0] OFF  = 2'd0;
    localparam logic [1:0] WAIT = 2'd1;
    localparam logic [1:0] RUN  = 2'd2;

    localparam int COUNT_BITS = $clog2(WAIT_CYCLES);
    localparam logic [COUNT_BITS-1:0] LAST = COUNT_BITS'(WAIT_CYCLES - 1);

    logic [1:0] state;
    logic [1:0] state_next;
    logic [COUNT_BITS-1:0] count;
    logic rewait;

    always_comb begin
        state_next    = state;
        start_search  = 1'b0;
        start_restore = 1'b0;
        rewait        = 1'b0;
        if (!enable) begin
            state_next = OFF;
        end else if (restore) begin
            state_next    = RUN;
            start_restore = 1'b1;
        end else if (restart || state == OFF) begin
            state_next = WAIT;
            rewait     = 1'b1;
        end else if (state == WAIT && count == LAST) begin
            state_next   = RUN;
            start_search = 1'b1;
        end
    end

    assign halt    = (state_next != RUN);
    assign waiting = (state == WAIT);

    // the wait also runs from reset, because enable resets high
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= WAIT;
            count <= '0;
        end else begin
            state <= state_next;
            if (rewait || state_next != WAIT)
                count <= '0;
            else
                count <= count + 1'b1;
        end
    end

endmodule
