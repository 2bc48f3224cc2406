// d_cosim reorders a Verilated top's ports, so every input is one vector and every output another

// The host boots dll_ctrl on a clock of its own, a femtosecond a phase, through reset, the tap write, the reset wait
// and the search from band 0, with flags that read the bands under SEARCH_BAND early and SEARCH_BAND late. It stops
// on the edge before the search releases the preset, with its clock high so that the handover to clk_div4 makes no
// edge, and its outputs read low until then, as d_cosim's do at the operating point.
module loop_host #(
    parameter int SEARCH_BAND = 0,
    parameter int TAP_CODES   = 'h4444,
    parameter int BOOT_CLOCKS = 61,
    // the boot's edge that writes the taps: the first that dll_ctrl's reset synchroniser lets through
    parameter int TAP_WRITE   = 3
) (
    input  logic [4:0]  pins_in,
    output logic [26:0] pins_out
);

    localparam logic [2:0] TAP = 3'd3;

    logic        pin_clk;
    logic        pin_rst_n;
    logic        pin_early;
    logic        pin_in_window;
    logic        pin_late;
    logic        booting;
    logic        boot_clk;
    logic        boot_rst_n;
    logic        clk;
    logic        rst_n;
    logic        early;
    logic        in_window;
    logic        late;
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

    assign {pin_clk, pin_rst_n, pin_early, pin_in_window, pin_late} = pins_in;

    assign clk       = booting ? boot_clk : pin_clk;
    assign rst_n     = booting ? boot_rst_n : pin_rst_n;
    // signed comparisons, so that SEARCH_BAND = 0, where every band reads late, is no constant unsigned test for lint
    assign early     = booting ? (int'(band) < SEARCH_BAND) : pin_early;
    assign in_window = booting ? 1'b0 : pin_in_window;
    assign late      = booting ? (int'(band) >= SEARCH_BAND) : pin_late;
    assign pins_out  = booting ? '0 : {tap_sel, band, pump_code, preset_en, line_en, locked, cal_fail};

    dll_ctrl logic_core (.*);

    initial begin
        booting    = 1'b1;
        boot_clk   = 1'b0;
        boot_rst_n = 1'b1;
        reg_we     = 1'b0;
        reg_addr   = TAP;
        reg_wdata  = 16'(TAP_CODES);
        #1 boot_rst_n = 1'b0;
        #1 boot_rst_n = 1'b1;
        for (int edge_count = 1; edge_count <= BOOT_CLOCKS; edge_count++) begin
            reg_we = edge_count == TAP_WRITE;
            #1 boot_clk = 1'b1;
            #1 if (edge_count != BOOT_CLOCKS) boot_clk = 1'b0;
        end
        reg_we  = 1'b0;
        booting = 1'b0;
    end

endmodule
