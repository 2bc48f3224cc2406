// d_cosim reorders a Verilated top's ports, so every input is one vector and every output another
module loop_host #(
    parameter int RESTORE_BAND = 0,
    parameter int TAP_CODES    = 'h4444
) (
    input  logic [4:0]  pins_in,
    output logic [26:0] pins_out
);

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] BAND = 3'd1;
    localparam logic [2:0] TAP  = 3'd3;

    // enable and restore
    localparam logic [15:0] RESTORE = 16'h0005;

    logic        clk;
    logic        rst_n;
    logic        early;
    logic        in_window;
    logic        late;
    logic        host_rst_n;
    logic [1:0]  step;
    logic [2:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic        reg_we;
    logic [15:0] reg_rdata;
    logic [2:0]  band;
    logic [3:0]  pump_code;
    logic        preset_en;
    logic        line_en;
    logic [15:0] tap_sel;
    logic        locked;
    logic        cal_fail;

    assign {clk, rst_n, early, in_window, late} = pins_in;
    assign pins_out = {tap_sel, band, pump_code, preset_en, line_en, locked, cal_fail};

    dll_ctrl logic_core (.*);

    // the host leaves reset on the same edge as the registers
    synchroniser #(.WIDTH(1)) reset_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (host_rst_n)
    );

    // restore band, then restore, then the lanes' taps, one write a cycle
    always_ff @(posedge clk or negedge host_rst_n) begin
        if (!host_rst_n)
            step <= '0;
        else if (step != 2'd3)
            step <= step + 1'b1;
    end

    always_comb begin
        reg_we    = step != 2'd3;
        reg_addr  = CTRL;
        reg_wdata = RESTORE;
        case (step)
            2'd0: begin
                reg_addr  = BAND;
                reg_wdata = 16'(RESTORE_BAND);
            end
            2'd2: begin
                reg_addr  = TAP;
                reg_wdata = 16'(TAP_CODES);
            end
            default: ;
        endcase
    end

endmodule
