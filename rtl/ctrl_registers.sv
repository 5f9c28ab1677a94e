// Controller registers
`timescale 1ns / 1ps

module ctrl_registers #(
    parameter logic [7:0]  STARTUP_WAIT_RESET  = 8'd20,
    parameter logic [11:0] TARGET_RESET        = 12'd256,
    parameter logic [7:0]  HALF_STEP_RESET     = 8'd2,
    parameter logic [7:0]  HALF_WIDTH_RESET    = 8'd5,
    parameter logic [7:0]  TOP_MARGIN_RESET    = 8'd24,
    parameter logic [3:0]  ACQUIRE_CODE_RESET  = 4'd7,
    parameter logic [7:0]  PRESET_SETTLE_RESET = 8'd40,
    parameter logic [11:0] TRIM_TARGET_RESET   = 12'd677
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,

    input  logic        locked,
    input  logic        ready,
    input  logic        cal_fail,
    input  logic [3:0]  state,
    input  logic [2:0]  band,
    input  logic [2:0]  retries,
    input  logic [3:0]  cp_code,
    input  logic [11:0] last_count,

    output logic        restart_enable,
    output logic        start,
    output logic [7:0]  startup_wait,
    output logic [11:0] target,
    output logic [7:0]  half_step,
    output logic [7:0]  half_width,
    output logic [7:0]  top_margin,
    output logic [3:0]  acquire_code,
    output logic [7:0]  preset_settle,
    output logic [11:0] trim_target
);

    localparam logic [3:0] CONTROL          = 4'h0;
    localparam logic [3:0] STATUS           = 4'h1;
    localparam logic [3:0] BAND             = 4'h2;
    localparam logic [3:0] CP_CODE          = 4'h3;
    localparam logic [3:0] STARTUP_WAIT     = 4'h4;
    localparam logic [3:0] TARGET_LOW       = 4'h5;
    localparam logic [3:0] TARGET_HIGH      = 4'h6;
    localparam logic [3:0] HALF_STEP        = 4'h7;
    localparam logic [3:0] HALF_WIDTH       = 4'h8;
    localparam logic [3:0] TOP_MARGIN       = 4'h9;
    localparam logic [3:0] ACQUIRE_CODE     = 4'hA;
    localparam logic [3:0] PRESET_SETTLE    = 4'hB;
    localparam logic [3:0] TRIM_TARGET_LOW  = 4'hC;
    localparam logic [3:0] TRIM_TARGET_HIGH = 4'hD;
    localparam logic [3:0] LAST_COUNT_LOW   = 4'hE;
    localparam logic [3:0] LAST_COUNT_HIGH  = 4'hF;

    // Write
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart_enable <= 1'b1;
            start          <= 1'b0;
            startup_wait   <= STARTUP_WAIT_RESET;
            target         <= TARGET_RESET;
            half_step      <= HALF_STEP_RESET;
            half_width     <= HALF_WIDTH_RESET;
            top_margin     <= TOP_MARGIN_RESET;
            acquire_code   <= ACQUIRE_CODE_RESET;
            preset_settle  <= PRESET_SETTLE_RESET;
            trim_target    <= TRIM_TARGET_RESET;
        end else begin
            start <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    CONTROL: begin
                        restart_enable <= reg_wdata[0];
                        start          <= reg_wdata[1];
                    end
                    STARTUP_WAIT:     startup_wait      <= reg_wdata;
                    TARGET_LOW:       target[7:0]       <= reg_wdata;
                    TARGET_HIGH:      target[11:8]      <= reg_wdata[3:0];
                    HALF_STEP:        half_step         <= reg_wdata;
                    HALF_WIDTH:       half_width        <= reg_wdata;
                    TOP_MARGIN:       top_margin        <= reg_wdata;
                    ACQUIRE_CODE:     acquire_code      <= reg_wdata[3:0];
                    PRESET_SETTLE:    preset_settle     <= reg_wdata;
                    TRIM_TARGET_LOW:  trim_target[7:0]  <= reg_wdata;
                    TRIM_TARGET_HIGH: trim_target[11:8] <= reg_wdata[3:0];
                    default: ;
                endcase
            end
        end
    end

    // Read, registered one cycle after the address
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                CONTROL:          reg_rdata <= {7'd0, restart_enable};
                STATUS:           reg_rdata <= {state, 1'b0, cal_fail, ready, locked};
                BAND:             reg_rdata <= {1'b0, retries, 1'b0, band};
                CP_CODE:          reg_rdata <= {4'd0, cp_code};
                STARTUP_WAIT:     reg_rdata <= startup_wait;
                TARGET_LOW:       reg_rdata <= target[7:0];
                TARGET_HIGH:      reg_rdata <= {4'd0, target[11:8]};
                HALF_STEP:        reg_rdata <= half_step;
                HALF_WIDTH:       reg_rdata <= half_width;
                TOP_MARGIN:       reg_rdata <= top_margin;
                ACQUIRE_CODE:     reg_rdata <= {4'd0, acquire_code};
                PRESET_SETTLE:    reg_rdata <= preset_settle;
                TRIM_TARGET_LOW:  reg_rdata <= trim_target[7:0];
                TRIM_TARGET_HIGH: reg_rdata <= {4'd0, trim_target[11:8]};
                LAST_COUNT_LOW:   reg_rdata <= last_count[7:0];
                LAST_COUNT_HIGH:  reg_rdata <= {4'd0, last_count[11:8]};
                default:          reg_rdata <= '0;
            endcase
        end
    end

endmodule
