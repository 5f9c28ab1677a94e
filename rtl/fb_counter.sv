// Feedback edge counter
`timescale 1ns / 1ps

module fb_counter #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             fb,
    output logic [WIDTH-1:0] edges
);

    logic [WIDTH-1:0] rise_count, rise_gray;
    logic [WIDTH-1:0] fall_count, fall_gray;
    logic [WIDTH-1:0] rise_gray_sync, fall_gray_sync;
    logic [WIDTH-1:0] rise_binary, fall_binary;

    function automatic logic [WIDTH-1:0] to_gray(input logic [WIDTH-1:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] gray);
        logic [WIDTH-1:0] value;
        value[WIDTH-1] = gray[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            value[i] = value[i+1] ^ gray[i];
        return value;
    endfunction

    // Count rising and falling fb edges in fb's own domain
    // The reset is released asynchronously to fb. Only bit 0 of a Gray counter moves on the first
    // edge, so a release close to an fb edge shifts the count by one edge and nothing else, and
    // every reading is a difference of two samples.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            rise_count <= '0;
            rise_gray  <= '0;
        end else begin
            rise_count <= rise_count + 1'b1;
            rise_gray  <= to_gray(rise_count + 1'b1);
        end
    end

    always_ff @(negedge fb or negedge rst_n) begin
        if (!rst_n) begin
            fall_count <= '0;
            fall_gray  <= '0;
        end else begin
            fall_count <= fall_count + 1'b1;
            fall_gray  <= to_gray(fall_count + 1'b1);
        end
    end

    // Bring the Gray values into ref's domain
    sync_2ff #(.WIDTH(WIDTH)) rise_sync (
        .clk(clk), .rst_n(rst_n), .d(rise_gray), .q(rise_gray_sync)
    );

    sync_2ff #(.WIDTH(WIDTH)) fall_sync (
        .clk(clk), .rst_n(rst_n), .d(fall_gray), .q(fall_gray_sync)
    );

    // Sum both edges
    // The sum is registered so that the Gray decode and the adder take a ref cycle of their own. Every
    // reading is a difference of two samples of edges, so the cycle of latency drops out of it.
    assign rise_binary = to_binary(rise_gray_sync);
    assign fall_binary = to_binary(fall_gray_sync);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            edges <= '0;
        else
            edges <= rise_binary + fall_binary;
    end

endmodule
