`timescale 1ns / 1ps

module reset_tb;

    localparam int CYCLES = 600;
    localparam int OUTPUTS = 8;
    localparam logic [2:0] STATUS = 3'd2;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        early = 1'b0;
    logic        in_window = 1'b0;
    logic        late = 1'b0;
    logic [2:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic [2:0]  band;
    logic [3:0]  pump_code;
    logic        preset_en;
    logic        line_en;
    logic [15:0] tap_sel;
    logic        locked;
    logic        cal_fail;

    logic [OUTPUTS-1:0] unknown = '0;
    logic               checking = 1'b0;
    int                 edges = 0;
    int                 count;
    logic               status_pending = 1'b0;
    logic               status_seen = 1'b0;
    logic [15:0]        status_after_reset = 'x;

    dll_ctrl dut (.*);

    always #2 clk = ~clk;

    // every output at every edge once reset is released
    always @(clk) begin
        if (checking) begin
            edges++;
            unknown |= {$isunknown(reg_rdata), $isunknown(band), $isunknown(pump_code), $isunknown(preset_en),
                        $isunknown(line_en), $isunknown(tap_sel), $isunknown(locked), $isunknown(cal_fail)};
        end
    end

    // flags step the search up two bands, then sit in the window
    always @(posedge clk) begin
        if (line_en) begin
            early     <= dut.band < 3'd2;
            in_window <= dut.band >= 3'd2;
            late      <= 1'b0;
        end else begin
            {early, in_window, late} <= 3'b000;
        end
        reg_addr <= reg_addr + 1'b1;
    end

    // the first STATUS read that the registers serve once out of reset
    always @(posedge clk) begin
        if (status_pending && !status_seen) begin
            status_after_reset = reg_rdata;
            status_seen        = 1'b1;
        end
        status_pending <= checking && dut.rst_sync_n && reg_addr == STATUS;
    end

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        checking = 1'b1;
        repeat (CYCLES) @(posedge clk);
        count = 0;
        for (int i = 0; i < OUTPUTS; i++)
            count += unknown[i];
        if (edges < 2 * CYCLES)
            count = OUTPUTS;
        $display("edges checked: %0d, locked: %0d, lanes_ready: %0d, band: %0d", edges, locked, dut.lanes_ready, band);
        $display("unknown_outputs = %0d", count);
        $display("status_after_reset = 0x%h", status_after_reset);
        $display("reset test finished");
        $finish;
    end

endmodule
