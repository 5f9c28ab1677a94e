// Fintank PLL controller
`timescale 1ns / 1ps

module pll_ctrl (
    // ref is a SystemVerilog keyword, so the port is an escaped identifier
    input  logic       \ref ,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       window_fail,

    output logic [2:0] band,
    output logic [3:0] cp_code,
    output logic       cp_en,
    output logic [1:0] preset,
    output logic       pd,

    output logic       locked,
    output logic       ready,
    output logic       cal_fail,

    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata
);

    localparam int WIDTH = 12;

    logic             rst_sync_n;
    logic             window_fail_sync;
    logic [WIDTH-1:0] edges;
    logic             detector_enable;
    logic             detector_locked;
    logic [3:0]       state;
    logic [2:0]       retries;
    logic [WIDTH-1:0] last_count;

    logic             restart_enable;
    logic             start;
    logic [7:0]       startup_wait;
    logic [11:0]      target;
    logic [7:0]       half_step;
    logic [7:0]       half_width;
    logic [7:0]       top_margin;
    logic [3:0]       acquire_code;
    logic [7:0]       preset_settle;
    logic [11:0]      trim_target;

    reset_sync reset_sync (
        .clk(\ref ), .rst_n(rst_n), .rst_sync_n(rst_sync_n)
    );

    // window_fail comes from the PFD, asynchronous to ref
    sync_2ff #(.WIDTH(1)) window_fail_sync_2ff (
        .clk(\ref ), .rst_n(rst_sync_n), .d(window_fail), .q(window_fail_sync)
    );

    fb_counter #(.WIDTH(WIDTH)) fb_counter (
        .clk(\ref ), .rst_n(rst_sync_n), .fb(fb), .edges(edges)
    );

    lock_detector #(.WIDTH(WIDTH)) lock_detector (
        .clk(\ref ),
        .rst_n(rst_sync_n),
        .enable(detector_enable),
        .window_fail(window_fail_sync),
        .edges(edges),
        .target(target),
        .locked(detector_locked)
    );

    ctrl_sequencer #(.WIDTH(WIDTH)) ctrl_sequencer (
        .clk(\ref ),
        .rst_n(rst_sync_n),
        .edges(edges),
        .detector_locked(detector_locked),
        .restart_enable(restart_enable),
        .start(start),
        .startup_wait(startup_wait),
        .target(target),
        .half_step(half_step),
        .half_width(half_width),
        .top_margin(top_margin),
        .acquire_code(acquire_code),
        .preset_settle(preset_settle),
        .trim_target(trim_target),
        .band(band),
        .cp_code(cp_code),
        .cp_en(cp_en),
        .preset(preset),
        .pd(pd),
        .detector_enable(detector_enable),
        .ready(ready),
        .cal_fail(cal_fail),
        .state(state),
        .retries(retries),
        .last_count(last_count)
    );

    ctrl_registers ctrl_registers (
        .clk(\ref ),
        .rst_n(rst_sync_n),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we(reg_we),
        .reg_rdata(reg_rdata),
        .locked(locked),
        .ready(ready),
        .cal_fail(cal_fail),
        .state(state),
        .band(band),
        .retries(retries),
        .cp_code(cp_code),
        .last_count(last_count),
        .restart_enable(restart_enable),
        .start(start),
        .startup_wait(startup_wait),
        .target(target),
        .half_step(half_step),
        .half_width(half_width),
        .top_margin(top_margin),
        .acquire_code(acquire_code),
        .preset_settle(preset_settle),
        .trim_target(trim_target)
    );

    assign locked = detector_locked && detector_enable;

endmodule
