// Lock detector
`timescale 1ns / 1ps

module lock_detector #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic             window_fail,
    input  logic [WIDTH-1:0] edges,
    input  logic [WIDTH-1:0] target,
    output logic             locked
);

    localparam int GOOD_CYCLES = 32;
    localparam int FRAME_CYCLES = 32;
    localparam int FAIL_LIMIT = 4;
    localparam int GATE_CYCLES = 128;

    logic [5:0]       good_run;
    logic [4:0]       frame_cycle;
    logic [2:0]       frame_fails;
    logic [6:0]       gate_cycle;
    logic [WIDTH-1:0] gate_start;
    logic [WIDTH-1:0] count;
    logic             count_valid;
    logic [WIDTH:0]   error;
    logic             count_near;
    logic             count_far;
    logic             gate_end;
    logic [2:0]       fails_now;
    logic             fails_reached;
    logic [WIDTH-1:0] gate_count;
    logic             count_fresh;

    // Distance of a count from the target
    function automatic logic [WIDTH:0] distance(input logic [WIDTH-1:0] a, input logic [WIDTH-1:0] b);
        return (a > b) ? {1'b0, a - b} : {1'b0, b - a};
    endfunction

    assign fails_now     = frame_fails + {2'b00, window_fail};
    assign fails_reached = (fails_now >= FAIL_LIMIT);
    assign gate_end   = (gate_cycle == GATE_CYCLES - 1);
    assign gate_count = edges - gate_start;
    assign error      = distance(count, target);
    assign count_near = count_valid && (error <= 1);
    // A gate's count is judged far in the cycle after the gate, from its register, so that the
    // subtraction and the distance take a cycle each
    assign count_far  = count_fresh && (error >= 2);

    // Count back-to-back 128-cycle gates
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gate_cycle  <= '0;
            gate_start  <= '0;
            count       <= '0;
            count_valid <= 1'b0;
            count_fresh <= 1'b0;
        end else if (!enable) begin
            gate_cycle  <= '0;
            gate_start  <= edges;
            count_valid <= 1'b0;
            count_fresh <= 1'b0;
        end else begin
            gate_cycle  <= gate_cycle + 1'b1;
            count_fresh <= gate_end;
            if (gate_end) begin
                gate_start  <= edges;
                count       <= gate_count;
                count_valid <= 1'b1;
            end
        end
    end

    // Track cycles without window_fail, and failures in each 32-cycle frame
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            good_run    <= '0;
            frame_cycle <= '0;
            frame_fails <= '0;
        end else if (!enable) begin
            good_run    <= '0;
            frame_cycle <= '0;
            frame_fails <= '0;
        end else begin
            if (window_fail)
                good_run <= '0;
            else if (good_run < GOOD_CYCLES)
                good_run <= good_run + 1'b1;

            frame_cycle <= frame_cycle + 1'b1;
            if (frame_cycle == FRAME_CYCLES - 1)
                frame_fails <= '0;
            else if (!fails_reached)
                frame_fails <= fails_now;
        end
    end

    // Assert on a clean run and a near count, drop on repeated failures or a far count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            locked <= 1'b0;
        else if (!enable)
            locked <= 1'b0;
        else if (locked)
            locked <= !(fails_reached || count_far);
        else
            locked <= (good_run >= GOOD_CYCLES) && count_near;
    end

endmodule
