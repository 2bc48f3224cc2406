module band_search #(
    parameter int RESET_CYCLES  = 2,
    parameter int SETTLE_CYCLES = 4,
    parameter int SAMPLES       = 8,
    parameter int START_CYCLES  = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       halt,
    input  logic       start_search,
    input  logic       start_restore,
    input  logic [2:0] restore_band,
    input  logic       hold,
    input  logic       early,
    input  logic       hop_up,
    input  logic       hop_down,
    input  logic       timeout,
    output logic [2:0] state,
    output logic [2:0] state_next,
    output logic [2:0] band,
    output logic       preset_en,
    output logic       line_en,
    output logic       cal_fail
);

    // codes as read in STATUS, where idle reads 0 in the reset wait and 1 while disabled
    localparam logic [2:0] IDLE           = 3'd0;
    localparam logic [2:0] DETECTOR_RESET = 3'd2;
    localparam logic [2:0] SETTLE         = 3'd3;
    localparam logic [2:0] SAMPLE         = 3'd4;
    localparam logic [2:0] START          = 3'd5;
    localparam logic [2:0] LOOP           = 3'd6;
    localparam logic [2:0] FAIL           = 3'd7;

    localparam logic [2:0] RESET_LAST  = 3'(RESET_CYCLES - 1);
    localparam logic [2:0] SETTLE_LAST = 3'(SETTLE_CYCLES - 1);
    localparam logic [2:0] SAMPLE_LAST = 3'(SAMPLES - 1);
    localparam logic [3:0] MAJORITY    = 4'(SAMPLES / 2);
    localparam logic [2:0] START_LAST  = 3'(START_CYCLES - 1);

    logic [2:0] band_next;
    logic [2:0] count;
    logic [2:0] count_next;
    logic [3:0] early_count;
    logic [3:0] early_next;
    logic       check;
    logic       check_next;

    always_comb begin
        state_next  = state;
        band_next   = band;
        count_next  = count + 1'b1;
        early_next  = early_count;
        check_next  = check;

        if (halt) begin
            state_next = IDLE;
            count_next = '0;
        end else if (start_restore) begin
            state_next = START;
            band_next  = restore_band;
            count_next = '0;
            check_next = 1'b0;
        end else if (start_search) begin
            state_next = DETECTOR_RESET;
            band_next  = '0;
            count_next = '0;
            check_next = 1'b0;
        end else if (timeout) begin
            state_next = FAIL;
            count_next = '0;
        end else begin
            case (state)
                DETECTOR_RESET:
                    if (count == RESET_LAST) begin
                        state_next = SETTLE;
                        count_next = '0;
                    end

                SETTLE:
                    if (count == SETTLE_LAST) begin
                        state_next = SAMPLE;
                        count_next = '0;
                        early_next = '0;
                    end

                // a majority of early samples steps up, otherwise the band is late at vpreset and kept
                // A line shorter than half a period also reads not early, which only band 0 can be at 1.25 GHz.
                // Band 0 is therefore kept only when band 1 reads not early too; band 1 early means band 0 was
                // read on the wrong half period, and the search goes on from band 1.
                SAMPLE: begin
                    early_next = early_count + {3'd0, early};
                    if (count == SAMPLE_LAST) begin
                        count_next = '0;
                        check_next = 1'b0;
                        if (early_next > MAJORITY) begin
                            if (band == 3'd7) begin
                                state_next = FAIL;
                            end else begin
                                state_next = DETECTOR_RESET;
                                band_next  = band + 1'b1;
                            end
                        end else if (band == 3'd0 && !check) begin
                            state_next = DETECTOR_RESET;
                            band_next  = 3'd1;
                            check_next = 1'b1;
                        end else if (check) begin
                            state_next = START;
                            band_next  = 3'd0;
                        end else begin
                            state_next = LOOP;
                        end
                    end
                end

                START:
                    if (count == START_LAST) begin
                        state_next = LOOP;
                        count_next = '0;
                    end

                // a hop repeats the search's test at vpreset, and band 0 retests itself
                LOOP: begin
                    count_next = '0;
                    if (hop_up) begin
                        if (band == 3'd7) begin
                            state_next = FAIL;
                        end else begin
                            state_next = DETECTOR_RESET;
                            band_next  = band + 1'b1;
                        end
                    end else if (hop_down) begin
                        state_next = DETECTOR_RESET;
                        if (band != 3'd0)
                            band_next = band - 1'b1;
                    end
                end

                default:
                    count_next = '0;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            band        <= '0;
            count       <= '0;
            early_count <= '0;
            check       <= 1'b0;
            preset_en   <= 1'b1;
            line_en     <= 1'b0;
            cal_fail    <= 1'b0;
        end else begin
            state       <= state_next;
            band        <= band_next;
            count       <= count_next;
            early_count <= early_next;
            check       <= check_next;
            preset_en   <= (state_next != LOOP);
            line_en     <= (state_next == SETTLE) || (state_next == SAMPLE) || (state_next == LOOP && !hold);
            cal_fail    <= (state_next == FAIL);
        end
    end

endmodule
