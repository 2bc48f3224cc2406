module lock_detect #(
    parameter int LOCK_SAMPLES   = 16,
    parameter int LOSS_SAMPLES   = 32,
    // from the search start, so that reset to lock or cal_fail takes at most 2 + 32 + 208 = 242 of
    // the 250 clk cycles (1,000 reference cycles) allowed
    parameter int TIMEOUT_CYCLES = 208
) (
    input  logic clk,
    input  logic rst_n,
    input  logic loop,
    input  logic loop_next,
    input  logic running,
    input  logic hold,
    input  logic start,
    input  logic early,
    input  logic in_window,
    input  logic late,
    output logic locked,
    output logic hop_up,
    output logic hop_down,
    output logic lost,
    output logic timeout
);

    localparam logic [4:0] LOCK_LAST    = 5'(LOCK_SAMPLES - 1);
    localparam logic [4:0] LOCK_FULL    = 5'(LOCK_SAMPLES);
    localparam logic [5:0] LOSS_LAST    = 6'(LOSS_SAMPLES - 1);
    localparam logic [7:0] TIMEOUT_LAST = 8'(TIMEOUT_CYCLES - 1);

    logic       active;
    logic       valid;
    logic       lock_event;
    logic       timer_run;
    logic [4:0] in_count;
    logic [5:0] early_run;
    logic [5:0] late_run;
    logic [7:0] timer;

    assign active     = loop && !hold;
    assign valid      = early || in_window || late;
    assign lock_event = active && in_window && !locked && in_count == LOCK_LAST;
    assign hop_up     = active && !in_window && early && early_run == LOSS_LAST;
    assign hop_down   = active && !in_window && !early && late && late_run == LOSS_LAST;
    assign lost       = locked && (hop_up || hop_down);

    // the time-out counts search and settling alike, from the start or from a loss of lock
    assign timer_run = running && !locked && !(loop && hold);
    assign timeout   = timer_run && !lock_event && timer == TIMEOUT_LAST;

    // flags that are all low come from a detector held in reset, and are no sample
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            in_count  <= '0;
            early_run <= '0;
            late_run  <= '0;
            locked    <= 1'b0;
        end else if (!(loop && loop_next)) begin
            in_count  <= '0;
            early_run <= '0;
            late_run  <= '0;
            locked    <= 1'b0;
        end else if (active && valid) begin
            if (in_window) begin
                if (in_count != LOCK_FULL)
                    in_count <= in_count + 1'b1;
                early_run <= '0;
                late_run  <= '0;
                if (lock_event)
                    locked <= 1'b1;
            end else if (early) begin
                in_count  <= '0;
                early_run <= early_run + 1'b1;
                late_run  <= '0;
            end else begin
                in_count  <= '0;
                early_run <= '0;
                late_run  <= late_run + 1'b1;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            timer <= '0;
        else if (start || lost)
            timer <= '0;
        else if (timer_run)
            timer <= timer + 1'b1;
    end

endmodule
