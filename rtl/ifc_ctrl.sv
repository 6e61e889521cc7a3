// Column controller

module ifc_ctrl #(
    parameter int WAKE_FIRINGS    = 16,
    parameter int CAL_FIRINGS     = 255,
    parameter int WAKE_TIMEOUT    = 2000,
    parameter int TCNT_MIN        = 8500,
    parameter int TCNT_MAX        = 13000,
    parameter int SETTLE_CYCLES   = 200
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        start,
    input  logic        fire,
    output logic        ana_en,
    output logic        cal,
    output logic        column_enable,
    output logic [7:0]  code,
    output logic        done,
    output logic        busy,
    output logic        cal_error,
    output logic [14:0] tcnt
);

    typedef enum logic [2:0] {
        OFF, WAKE, CAL, SETTLE, READY, CONVERT, ERROR
    } state_t;

    state_t state;

    // Reset release
    // The reset is asserted asynchronously and released on a clock edge.
    logic reset_meta, reset_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // Fire toggle
    logic fire_toggle;

    always_ff @(posedge fire or negedge reset_sync_n) begin
        if (!reset_sync_n) fire_toggle <= 1'b0;
        else               fire_toggle <= ~fire_toggle;
    end

    // Toggle synchroniser and edge detector
    logic [2:0] toggle_sync;
    logic       fire_pulse;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) toggle_sync <= 3'b000;
        else               toggle_sync <= {toggle_sync[1:0], fire_toggle};
    end

    assign fire_pulse = toggle_sync[2] ^ toggle_sync[1];

    // Counters
    logic [14:0] cycles;
    logic [8:0]  firings;
    logic [7:0]  count;

    logic cycles_full;
    assign cycles_full = (cycles == 15'h7fff);

    // Sequence
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            state     <= OFF;
            cycles    <= '0;
            firings   <= '0;
            count     <= '0;
            code      <= '0;
            done      <= 1'b0;
            tcnt      <= '0;
            cal_error <= 1'b0;
        end else begin
            done <= 1'b0;

            if (!en) begin
                state     <= OFF;
                cal_error <= 1'b0;
            end else begin
                case (state)
                    OFF: begin
                        state   <= WAKE;
                        cycles  <= '0;
                        firings <= '0;
                    end

                    // Discard the start-up firings
                    // The timeout runs from entry and again from every firing, so a channel that
                    // stops after a few firings flags cal_error instead of holding WAKE for ever.
                    WAKE: begin
                        if (fire_pulse) begin
                            firings <= firings + 9'd1;
                            cycles  <= '0;
                            if (firings == 9'(WAKE_FIRINGS - 1)) begin
                                state   <= CAL;
                                firings <= '0;
                            end
                        end else if (cycles == 15'(WAKE_TIMEOUT)) begin
                            state     <= ERROR;
                            cal_error <= 1'b1;
                        end else if (!cycles_full) begin
                            cycles <= cycles + 15'd1;
                        end
                    end

                    // Count clock cycles over the calibration firings
                    CAL: begin
                        if (!cycles_full) cycles <= cycles + 15'd1;
                        if (fire_pulse) begin
                            firings <= firings + 9'd1;
                            if (firings == 9'(CAL_FIRINGS - 1)) begin
                                if (cycles + 15'd1 >= 15'(TCNT_MIN) && cycles + 15'd1 <= 15'(TCNT_MAX)) begin
                                    tcnt   <= cycles + 15'd1;
                                    state  <= SETTLE;
                                    cycles <= '0;
                                end else begin
                                    state     <= ERROR;
                                    cal_error <= 1'b1;
                                end
                            end
                        end else if (cycles >= 15'(TCNT_MAX)) begin
                            state     <= ERROR;
                            cal_error <= 1'b1;
                        end
                    end

                    // Let the array's column current settle
                    SETTLE: begin
                        cycles <= cycles + 15'd1;
                        if (cycles == 15'(SETTLE_CYCLES - 1)) state <= READY;
                    end

                    READY: begin
                        if (start) begin
                            state  <= CONVERT;
                            cycles <= '0;
                            count  <= '0;
                        end
                    end

                    // Count firings over the calibrated window
                    CONVERT: begin
                        if (fire_pulse && count != 8'hff) count <= count + 8'd1;
                        cycles <= cycles + 15'd1;
                        if (cycles == tcnt - 15'd1) begin
                            code   <= (fire_pulse && count != 8'hff) ? count + 8'd1 : count;
                            done   <= 1'b1;
                            cycles <= '0;
                            count  <= '0;
                            if (!start) state <= READY;
                        end
                    end

                    ERROR: ;

                    default: state <= OFF;
                endcase
            end
        end
    end

    // Outputs
    assign ana_en        = (state == WAKE) || (state == CAL) || (state == SETTLE) ||
                           (state == READY) || (state == CONVERT);
    assign cal           = (state == WAKE) || (state == CAL);
    assign column_enable = (state == SETTLE) || (state == READY) || (state == CONVERT);
    assign busy          = (state == WAKE) || (state == CAL) || (state == SETTLE) || (state == CONVERT);

endmodule
