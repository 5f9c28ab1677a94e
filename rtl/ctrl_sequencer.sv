// Calibration sequencer
`timescale 1ns / 1ps

module ctrl_sequencer #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,

    input  logic [WIDTH-1:0] edges,
    input  logic             detector_locked,

    input  logic             restart_enable,
    input  logic             start,
    input  logic [7:0]       startup_wait,
    input  logic [11:0]      target,
    input  logic [7:0]       half_step,
    input  logic [7:0]       half_width,
    input  logic [7:0]       top_margin,
    input  logic [3:0]       acquire_code,
    input  logic [7:0]       preset_settle,
    input  logic [11:0]      trim_target,

    output logic [2:0]       band,
    output logic [3:0]       cp_code,
    output logic             cp_en,
    output logic [1:0]       preset,
    output logic             pd,
    output logic             detector_enable,
    output logic             ready,
    output logic             cal_fail,
    output logic [3:0]       state,
    output logic [2:0]       retries,
    output logic [WIDTH-1:0] last_count
);

    typedef enum logic [3:0] {
        POWER_DOWN       = 4'd0,
        STARTUP          = 4'd1,
        BAND_SETTLE      = 4'd2,
        BAND_COUNT       = 4'd3,
        RETRY_WAIT       = 4'd4,
        CLOSE            = 4'd5,
        TRIM_MID_SETTLE  = 4'd6,
        TRIM_MID_COUNT   = 4'd7,
        TRIM_SIDE_SETTLE = 4'd8,
        TRIM_SIDE_COUNT  = 4'd9,
        TRIM_CODE        = 4'd10,
        RELOCK           = 4'd11,
        READY            = 4'd12,
        LOST             = 4'd13,
        FAILED           = 4'd14
    } state_t;

    localparam logic [1:0] PRESET_NONE = 2'b00;
    localparam logic [1:0] PRESET_LOW  = 2'b01;
    localparam logic [1:0] PRESET_MID  = 2'b10;
    localparam logic [1:0] PRESET_HIGH = 2'b11;

    localparam int BANK_SETTLE_CYCLES = 8;
    localparam int SEARCH_GATE_CYCLES = 128;
    localparam int TRIM_GATE_CYCLES = 1024;
    localparam int LOCK_TIMEOUT_CYCLES = 600;
    localparam int RETRY_LIMIT = 2;
    localparam int RUNNING_LOW_MARGIN = 24;
    localparam int RUNNING_RISE_MARGIN = 6;
    // count is registered, and so is every judgement of it, so a gate's count and its judgements are
    // read two cycles after the gate's last cycle
    localparam int COUNT_LATENCY = 2;

    state_t           current;
    logic [10:0]      timer;
    logic [WIDTH-1:0] gate_start;
    logic [1:0]       bit_index;
    logic [2:0]       kept;
    logic [WIDTH-1:0] kept_count;
    logic             running_check;
    logic [WIDTH-1:0] middle_count;
    logic [WIDTH-1:0] slope;
    logic [3:0]       code_index;
    logic [17:0]      product;
    logic [17:0]      best_error;

    logic [WIDTH-1:0] count;
    logic [2:0]       trial;
    logic [13:0]      top_limit;
    logic [13:0]      keep_limit;
    logic [13:0]      low_limit;
    logic [13:0]      rise_limit;
    logic [13:0]      high_reach;
    logic [13:0]      low_reach;
    logic             not_running;
    logic             band_followed;
    logic             no_tank;
    logic             keep_bit;
    logic [2:0]       chosen;
    logic [WIDTH-1:0] chosen_count;
    logic             band_unreachable;
    logic [17:0]      code_error;
    logic [17:0]      error_q;
    logic [3:0]       error_code;
    logic             error_valid;
    logic [WIDTH-1:0] side_slope;
    logic             above_target;
    logic [WIDTH-1:0] count_d;
    logic             no_tank_d;
    logic             keep_bit_d;
    logic [2:0]       chosen_d;
    logic             unreachable_d;
    logic [WIDTH-1:0] side_slope_d;
    logic             above_target_d;
    logic [10:0]      startup_cycles;
    logic [10:0]      settle_cycles;

    assign state = current;
    assign trial = kept | (3'b001 << bit_index);

    // Search limits, from the 128-cycle target
    // The low limit (5.8 GHz) lies between the fastest free-running divider and band 0's bottom
    // at slow. A divider free-running inside the limits still fails the band-4 count, because
    // its rate does not follow the band. The end bands' reach is judged by the count against the
    // target and half a band's width: above it from band 0, or below it from band 7. A limit below
    // zero is held at zero, where no count lies under it.
    // Every limit is registered, away from the count's comparisons: the registers and kept_count
    // that they come from change many cycles before a gate ends, and a write mid-gate reaches the
    // limit on the next cycle.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            top_limit  <= '0;
            keep_limit <= '0;
            low_limit  <= '0;
            rise_limit <= '0;
            high_reach <= '0;
            low_reach  <= '0;
        end else begin
            top_limit  <= {2'b00, target} + {6'd0, top_margin};
            keep_limit <= {2'b00, target} + {6'd0, half_step};
            low_limit  <= (target > RUNNING_LOW_MARGIN) ? {2'b00, target} - RUNNING_LOW_MARGIN : '0;
            rise_limit <= {2'b00, kept_count} + RUNNING_RISE_MARGIN;
            high_reach <= {2'b00, target} + {6'd0, half_width};
            low_reach  <= (target > {4'd0, half_width}) ? {2'b00, target} - {6'd0, half_width} : '0;
        end
    end

    assign not_running   = ({2'b00, count} > top_limit) || ({2'b00, count} < low_limit);
    assign band_followed = {2'b00, count} > rise_limit;
    assign no_tank       = running_check ? not_running : (bit_index == 2'd2) && !band_followed;
    assign keep_bit      = {2'b00, count} <= keep_limit;

    // Band and count that the search ends with
    assign chosen       = keep_bit ? trial : kept;
    assign chosen_count = keep_bit ? count : kept_count;

    // Flag a target beyond the reach of the end bands
    function automatic logic unreachable(input logic [2:0] final_band, input logic [WIDTH-1:0] final_count_value);
        logic [13:0] measured;
        measured = {2'b00, final_count_value};
        if (final_band == 3'd0)
            return measured > high_reach;
        else if (final_band == 3'd7)
            return measured < low_reach;
        else
            return 1'b0;
    endfunction

    assign band_unreachable = unreachable(chosen, chosen_count);

    // Trim side and slope, from 1024-cycle counts
    assign above_target = {3'd0, count} > {target, 3'b000};
    assign side_slope   = (count > middle_count) ? count - middle_count : middle_count - count;

    // Distance of (8 + code) times the slope from the trim target
    assign code_error = (product > {6'd0, trim_target}) ? product - {6'd0, trim_target}
                                                        : {6'd0, trim_target} - product;

    // Wait lengths, one cycle at least
    assign startup_cycles = (startup_wait == 0) ? 11'd0 : {1'b0, startup_wait, 2'b00} - 11'd1;
    assign settle_cycles  = (preset_settle == 0) ? 11'd0 : {3'd0, preset_settle} - 11'd1;

    // Edges since the gate started, one cycle late
    // The subtraction takes a ref cycle of its own, away from the comparisons and the state's update.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else
            count <= edges - gate_start;
    end

    // Judgements of the count, one cycle later
    // The comparisons with the limits, the band and count that the search ends with, and the end
    // bands' reach take a cycle of their own, away from the state's update. trial, kept, kept_count,
    // middle_count and the limits hold still over the cycles in which a gate's count is judged.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_d        <= '0;
            no_tank_d      <= 1'b0;
            keep_bit_d     <= 1'b0;
            unreachable_d  <= 1'b0;
            side_slope_d   <= '0;
            above_target_d <= 1'b0;
        end else begin
            count_d        <= count;
            no_tank_d      <= no_tank;
            keep_bit_d     <= keep_bit;
            unreachable_d  <= band_unreachable;
            side_slope_d   <= side_slope;
            above_target_d <= above_target;
        end
    end

    assign chosen_d = keep_bit_d ? trial : kept;

    // Each code's distance from the trim target, one cycle late
    // The subtraction and the comparison with the best distance so far take a cycle each.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            error_q     <= '1;
            error_code  <= '0;
            error_valid <= 1'b0;
        end else begin
            error_q     <= code_error;
            error_code  <= code_index;
            error_valid <= (current == TRIM_CODE);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            current         <= POWER_DOWN;
            timer           <= '0;
            gate_start      <= '0;
            bit_index       <= 2'd2;
            kept            <= '0;
            kept_count      <= '0;
            running_check   <= 1'b0;
            middle_count    <= '0;
            slope           <= '0;
            code_index      <= '0;
            product         <= '0;
            best_error      <= '1;
            retries         <= '0;
            last_count      <= '0;
            band            <= '0;
            cp_code         <= '0;
            cp_en           <= 1'b0;
            preset          <= PRESET_NONE;
            pd              <= 1'b1;
            detector_enable <= 1'b0;
            ready           <= 1'b0;
            cal_fail        <= 1'b0;
        end else if (start) begin
            // Start over from the start-up wait, keeping the bias on
            current         <= STARTUP;
            timer           <= startup_cycles;
            retries         <= '0;
            cp_en           <= 1'b0;
            preset          <= PRESET_MID;
            pd              <= 1'b0;
            detector_enable <= 1'b0;
            ready           <= 1'b0;
            cal_fail        <= 1'b0;
        end else begin
            if (timer != 0)
                timer <= timer - 1'b1;

            case (current)
                POWER_DOWN: begin
                    current <= STARTUP;
                    timer   <= startup_cycles;
                    pd      <= 1'b0;
                    preset  <= PRESET_MID;
                end

                STARTUP: begin
                    if (timer == 0) begin
                        current       <= BAND_SETTLE;
                        timer         <= BANK_SETTLE_CYCLES - 1;
                        bit_index     <= 2'd2;
                        kept          <= '0;
                        running_check <= 1'b1;
                        band          <= 3'd0;
                    end
                end

                BAND_SETTLE: begin
                    if (timer == 0) begin
                        current    <= BAND_COUNT;
                        timer      <= SEARCH_GATE_CYCLES - 1 + COUNT_LATENCY;
                        gate_start <= edges;
                    end
                end

                BAND_COUNT: begin
                    if (timer == 0) begin
                        last_count <= count_d;
                        if (no_tank_d) begin
                            // fb is stuck or still runs at the divider's free-running rate
                            running_check <= 1'b1;
                            band          <= 3'd0;
                            if (retries == RETRY_LIMIT) begin
                                current  <= FAILED;
                                cal_fail <= 1'b1;
                            end else begin
                                current <= RETRY_WAIT;
                                timer   <= startup_cycles;
                                retries <= retries + 1'b1;
                            end
                        end else if (running_check) begin
                            // Band 0's count stands for band 0 if every search bit is rejected
                            running_check <= 1'b0;
                            kept_count    <= count_d;
                            band          <= 3'b100;
                            current       <= BAND_SETTLE;
                            timer         <= BANK_SETTLE_CYCLES - 1;
                        end else if (bit_index == 0) begin
                            band <= chosen_d;
                            if (unreachable_d) begin
                                current  <= FAILED;
                                cal_fail <= 1'b1;
                            end else begin
                                current         <= CLOSE;
                                timer           <= LOCK_TIMEOUT_CYCLES - 1;
                                preset          <= PRESET_NONE;
                                cp_en           <= 1'b1;
                                cp_code         <= acquire_code;
                                detector_enable <= 1'b1;
                            end
                        end else begin
                            if (keep_bit_d) begin
                                kept       <= trial;
                                kept_count <= count_d;
                            end
                            bit_index <= bit_index - 1'b1;
                            band      <= chosen_d | (3'b001 << (bit_index - 1'b1));
                            current   <= BAND_SETTLE;
                            timer     <= BANK_SETTLE_CYCLES - 1;
                        end
                    end
                end

                RETRY_WAIT: begin
                    if (timer == 0) begin
                        current <= BAND_SETTLE;
                        timer   <= BANK_SETTLE_CYCLES - 1;
                    end
                end

                CLOSE: begin
                    if (detector_locked) begin
                        // Open the loop for the trim, lock detector held in reset
                        current         <= TRIM_MID_SETTLE;
                        timer           <= settle_cycles;
                        cp_en           <= 1'b0;
                        preset          <= PRESET_MID;
                        detector_enable <= 1'b0;
                    end else if (timer == 0) begin
                        current  <= FAILED;
                        cal_fail <= 1'b1;
                        cp_en    <= 1'b0;
                        preset   <= PRESET_MID;
                        detector_enable <= 1'b0;
                    end
                end

                TRIM_MID_SETTLE: begin
                    if (timer == 0) begin
                        current    <= TRIM_MID_COUNT;
                        timer      <= TRIM_GATE_CYCLES - 1 + COUNT_LATENCY;
                        gate_start <= edges;
                    end
                end

                TRIM_MID_COUNT: begin
                    if (timer == 0) begin
                        // Take the side from this count, never from a search count
                        last_count   <= count_d;
                        middle_count <= count_d;
                        preset       <= above_target_d ? PRESET_LOW : PRESET_HIGH;
                        current      <= TRIM_SIDE_SETTLE;
                        timer        <= settle_cycles;
                    end
                end

                TRIM_SIDE_SETTLE: begin
                    if (timer == 0) begin
                        current    <= TRIM_SIDE_COUNT;
                        timer      <= TRIM_GATE_CYCLES - 1 + COUNT_LATENCY;
                        gate_start <= edges;
                    end
                end

                TRIM_SIDE_COUNT: begin
                    if (timer == 0) begin
                        last_count <= count_d;
                        slope      <= side_slope_d;
                        product    <= {3'd0, side_slope_d, 3'b000};
                        code_index <= '0;
                        best_error <= '1;
                        current    <= TRIM_CODE;
                    end
                end

                TRIM_CODE: begin
                    // Step (8 + code) times the slope through the 16 codes, one a cycle, and judge
                    // each code's distance a cycle later
                    if (error_valid && error_q < best_error) begin
                        best_error <= error_q;
                        cp_code    <= error_code;
                    end
                    product    <= product + {6'd0, slope};
                    code_index <= code_index + 1'b1;
                    if (error_valid && error_code == 4'd15) begin
                        current         <= RELOCK;
                        timer           <= LOCK_TIMEOUT_CYCLES - 1;
                        preset          <= PRESET_NONE;
                        cp_en           <= 1'b1;
                        detector_enable <= 1'b1;
                    end
                end

                RELOCK: begin
                    if (detector_locked) begin
                        current <= READY;
                        ready   <= 1'b1;
                    end else if (timer == 0) begin
                        current  <= FAILED;
                        cal_fail <= 1'b1;
                        cp_en    <= 1'b0;
                        preset   <= PRESET_MID;
                        detector_enable <= 1'b0;
                    end
                end

                READY: begin
                    if (!detector_locked) begin
                        ready <= 1'b0;
                        if (restart_enable) begin
                            // Search again from the middle tap with the loop open
                            current         <= BAND_SETTLE;
                            timer           <= BANK_SETTLE_CYCLES - 1;
                            bit_index       <= 2'd2;
                            kept            <= '0;
                            running_check   <= 1'b1;
                            retries         <= '0;
                            band            <= 3'd0;
                            cp_en           <= 1'b0;
                            preset          <= PRESET_MID;
                            detector_enable <= 1'b0;
                        end else begin
                            current <= LOST;
                        end
                    end
                end

                LOST, FAILED: ;

                default: begin
                    current  <= FAILED;
                    cal_fail <= 1'b1;
                end
            endcase
        end
    end

endmodule
