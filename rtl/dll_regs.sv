module dll_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    input  logic [2:0]  band,
    input  logic        locked,
    input  logic        lanes_ready,
    input  logic        lost,
    input  logic        cal_fail,
    input  logic [2:0]  search_state,
    output logic        enable,
    output logic        restart,
    output logic        restore,
    output logic        hold,
    output logic [2:0]  restore_band,
    output logic [15:0] tap_sel,
    output logic [31:0] pump_table
);

    localparam logic [2:0] CTRL    = 3'd0;
    localparam logic [2:0] BAND    = 3'd1;
    localparam logic [2:0] STATUS  = 3'd2;
    localparam logic [2:0] TAP     = 3'd3;
    localparam logic [2:0] PUMP_LO = 3'd4;
    localparam logic [2:0] PUMP_HI = 3'd5;

    // pump code per band, band 7 first, written by scripts/pump_table.py from tests/cases (make cases (benches/model_bench.py) at commit 0018991):
    // each code centres K over the band's lock points at every corner
    localparam logic [31:0] PUMP_RESET = {4'd3, 4'd3, 4'd3, 4'd4, 4'd5, 4'd6, 4'd7, 4'd8};

    logic loss;
    logic write_ctrl;

    assign write_ctrl = reg_we && reg_addr == CTRL;

    // restart and restore are one-cycle strobes and read back as zero
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable       <= 1'b1;
            hold         <= 1'b0;
            restart      <= 1'b0;
            restore      <= 1'b0;
            restore_band <= '0;
            tap_sel      <= 16'h4444;
            pump_table   <= PUMP_RESET;
        end else begin
            restart <= write_ctrl && reg_wdata[1];
            restore <= write_ctrl && reg_wdata[2];
            if (reg_we) begin
                case (reg_addr)
                    CTRL: begin
                        enable <= reg_wdata[0];
                        hold   <= reg_wdata[3];
                    end
                    BAND:    restore_band       <= reg_wdata[2:0];
                    TAP:     tap_sel            <= reg_wdata;
                    PUMP_LO: pump_table[15:0]   <= reg_wdata;
                    PUMP_HI: pump_table[31:16]  <= reg_wdata;
                    default: ;
                endcase
            end
        end
    end

    // a new loss wins over a clear in the same cycle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            loss <= 1'b0;
        else if (lost)
            loss <= 1'b1;
        else if (reg_we && reg_addr == STATUS && reg_wdata[1])
            loss <= 1'b0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                CTRL:    reg_rdata <= {12'd0, hold, 2'd0, enable};
                BAND:    reg_rdata <= {13'd0, band};
                STATUS:  reg_rdata <= {6'd0, lanes_ready, search_state, band, cal_fail, loss, locked};
                TAP:     reg_rdata <= tap_sel;
                PUMP_LO: reg_rdata <= pump_table[15:0];
                PUMP_HI: reg_rdata <= pump_table[31:16];
                default: reg_rdata <= '0;
            endcase
        end
    end

endmodule
