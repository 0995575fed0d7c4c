// -----------------------------------------------------------------------------
// register_block.sv    Program, monitor and status registers
// -----------------------------------------------------------------------------

module register_block (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  reset_swallow,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic [2:0]  program_count,
    output logic [2:0]  swallow_count,
    output logic [10:0] window,
    output logic        divider_write,
    output logic        monitor_pending,
    input  logic        monitor_grant,
    input  logic        monitor_done,
    input  logic [13:0] monitor_reading,
    input  logic        locked,
    input  logic        cal_fail,
    input  logic [1:0]  gear,
    input  logic [3:0]  losses,
    input  logic [2:0]  state_code,
    input  logic [3:0]  band,
    input  logic [6:0]  fine
);

    // -------------------------------------------------------------------------
    // Address map
    // -------------------------------------------------------------------------

    localparam logic [2:0] PROGRAM_ADDR = 3'd0;
    localparam logic [2:0] SWALLOW_ADDR = 3'd1;
    localparam logic [2:0] WINDOW_ADDR  = 3'd2;
    localparam logic [2:0] MONITOR_ADDR = 3'd3;
    localparam logic [2:0] READING_ADDR = 3'd4;
    localparam logic [2:0] STATUS_ADDR  = 3'd5;
    localparam logic [2:0] CODES_ADDR   = 3'd6;

    localparam logic [10:0] WINDOW_MIN = 11'd16;
    localparam logic [10:0] WINDOW_MAX = 11'd1024;

    logic        monitor_busy;
    logic        monitor_valid;
    logic [13:0] reading;

    // -------------------------------------------------------------------------
    // Writes
    // -------------------------------------------------------------------------

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            program_count   <= 3'd7;
            swallow_count   <= reset_swallow;
            window          <= 11'd64;
            divider_write   <= 1'b0;
            monitor_pending <= 1'b0;
            monitor_busy    <= 1'b0;
            monitor_valid   <= 1'b0;
            reading         <= '0;
        end else begin
            divider_write <= 1'b0;

            if (reg_we) begin
                case (reg_addr)
                    PROGRAM_ADDR: begin
                        program_count <= reg_wdata[2:0];
                        divider_write <= 1'b1;
                    end
                    SWALLOW_ADDR: begin
                        swallow_count <= reg_wdata[2:0];
                        divider_write <= 1'b1;
                    end
                    WINDOW_ADDR: begin
                        if (reg_wdata < 16'(WINDOW_MIN))
                            window <= WINDOW_MIN;
                        else if (reg_wdata > 16'(WINDOW_MAX))
                            window <= WINDOW_MAX;
                        else
                            window <= reg_wdata[10:0];
                    end
                    default: ;
                endcase
            end

            // monitor request, served when the sequencer leaves the monitor free
            if (reg_we && reg_addr == MONITOR_ADDR && reg_wdata[0] && !monitor_pending && !monitor_busy) begin
                monitor_pending <= 1'b1;
                monitor_valid   <= 1'b0;
            end else if (monitor_grant) begin
                monitor_pending <= 1'b0;
                monitor_busy    <= 1'b1;
            end else if (monitor_done) begin
                monitor_busy  <= 1'b0;
                monitor_valid <= 1'b1;
                reading       <= monitor_reading;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Reads, one cycle after the address
    // -------------------------------------------------------------------------

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                PROGRAM_ADDR: reg_rdata <= {13'd0, program_count};
                SWALLOW_ADDR: reg_rdata <= {13'd0, swallow_count};
                WINDOW_ADDR:  reg_rdata <= {5'd0, window};
                MONITOR_ADDR: reg_rdata <= {13'd0, monitor_valid, monitor_busy, monitor_pending};
                READING_ADDR: reg_rdata <= {2'd0, reading};
                STATUS_ADDR:  reg_rdata <= {5'd0, state_code, losses, gear, cal_fail, locked};
                CODES_ADDR:   reg_rdata <= {5'd0, fine, band};
                default:      reg_rdata <= '0;
            endcase
        end
    end

endmodule
