module dll_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic        in_window,
    input  logic        late,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic [2:0]  band,
    output logic [3:0]  pump_code,
    output logic        preset_en,
    output logic        line_en,
    output logic [15:0] tap_sel,
    output logic        locked,
    output logic        cal_fail
);

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] FAIL = 3'd7;
    localparam logic [2:0] LOOP = 3'd6;

    // the lanes' bias filters take up to about 190 ns to bring their quarter-cycle shift within 1 ps, and 128 cycles
    // last at least 205 ns
    localparam int         LANE_SETTLE = 128;
    localparam logic [7:0] SETTLE_FULL = 8'(LANE_SETTLE);

    logic        rst_sync_n;
    logic [2:0]  flags;
    logic        enable;
    logic        restart;
    logic        restore;
    logic        hold;
    logic [2:0]  restore_band;
    logic [31:0] pump_table;
    logic        waiting;
    logic        start_search;
    logic        start_restore;
    logic        halt;
    logic [2:0]  state;
    logic [2:0]  state_next;
    logic [2:0]  search_state;
    logic        hop_up;
    logic        hop_down;
    logic        lost;
    logic        timeout;
    logic [7:0]  settle_count;
    logic        lanes_ready;

    // reset asserts at once and releases on a clock edge
    synchroniser #(.WIDTH(1)) reset_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (rst_sync_n)
    );

    // the three flags are sampled as one bus
    synchroniser #(.WIDTH(3)) flag_sync (
        .clk   (clk),
        .rst_n (rst_sync_n),
        .d     ({early, in_window, late}),
        .q     (flags)
    );

    dll_regs regs (
        .clk          (clk),
        .rst_n        (rst_sync_n),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_we       (reg_we),
        .reg_rdata    (reg_rdata),
        .band         (band),
        .locked       (locked),
        .lanes_ready  (lanes_ready),
        .lost         (lost),
        .cal_fail     (cal_fail),
        .search_state (search_state),
        .enable       (enable),
        .restart      (restart),
        .restore      (restore),
        .hold         (hold),
        .restore_band (restore_band),
        .tap_sel      (tap_sel),
        .pump_table   (pump_table)
    );

    reset_seq sequencer (
        .clk           (clk),
        .rst_n         (rst_sync_n),
        .enable        (enable),
        .restart       (restart),
        .restore       (restore),
        .waiting       (waiting),
        .start_search  (start_search),
        .start_restore (start_restore),
        .halt          (halt)
    );

    band_search search (
        .clk           (clk),
        .rst_n         (rst_sync_n),
        .halt          (halt),
        .start_search  (start_search),
        .start_restore (start_restore),
        .restore_band  (restore_band),
        .hold          (hold),
        .early         (flags[2]),
        .hop_up        (hop_up),
        .hop_down      (hop_down),
        .timeout       (timeout),
        .state         (state),
        .state_next    (state_next),
        .band          (band),
        .preset_en     (preset_en),
        .line_en       (line_en),
        .cal_fail      (cal_fail)
    );

    lock_detect detector (
        .clk       (clk),
        .rst_n     (rst_sync_n),
        .loop      (state == LOOP),
        .loop_next (state_next == LOOP),
        .running   (state != IDLE && state != FAIL),
        .hold      (hold),
        .start     (start_search || start_restore),
        .early     (flags[2]),
        .in_window (flags[1]),
        .late      (flags[0]),
        .locked    (locked),
        .hop_up    (hop_up),
        .hop_down  (hop_down),
        .lost      (lost),
        .timeout   (timeout)
    );

    // lanes_ready drops on the edge that drops locked
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            settle_count <= '0;
        else if (!locked)
            settle_count <= '0;
        else if (settle_count != SETTLE_FULL)
            settle_count <= settle_count + 1'b1;
    end

    assign lanes_ready  = locked && settle_count == SETTLE_FULL;
    assign search_state = (state == IDLE) ? {2'd0, !waiting} : state;
    assign pump_code    = pump_table[band * 4 +: 4];

endmodule
