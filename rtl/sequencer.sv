// -----------------------------------------------------------------------------
// sequencer.sv    Start-up, restart and recovery of the loop
// -----------------------------------------------------------------------------

module sequencer #(
    parameter int BIAS_CYCLES = 25
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       preset_en,
    input  logic       divider_write,
    input  logic       search_finished,
    input  logic       search_failed,
    input  logic       locked,
    input  logic       lost,
    output logic       begin_search,
    output logic       restart,
    output logic       rotate_rstb,
    output logic       run,
    output logic       regear,
    output logic       cal_fail,
    output logic [3:0] losses,
    output logic [2:0] state_code
);

    typedef enum logic [2:0] {
        BIAS   = 3'd0,
        SEARCH = 3'd1,
        START  = 3'd2,
        RUN    = 3'd3,
        HOLD   = 3'd4
    } state_t;

    state_t     state;
    logic [4:0] bias_count;
    logic [2:0] start_count;
    logic       second_loss;
    logic       searched_again;

    // -------------------------------------------------------------------------
    // Counter restart
    // -------------------------------------------------------------------------
    // Restart stays high at the first edge of START and falls at the second,
    // so the counters start on the third. Their first DIV edge comes one
    // cycle later and its decision is presented half a cycle after that, so
    // the filter acts from the fifth edge.

    localparam logic [2:0] START_CYCLES = 3'd4;

    assign run        = (state == RUN);
    assign state_code = state;

    // -------------------------------------------------------------------------
    // States
    // -------------------------------------------------------------------------
    // The first loss restarts the counters in gear 0 and a second one, with
    // no lock between them, goes back to the band search. A loss before lock
    // after that search sets cal_fail and holds every code.

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            if (preset_en)
                state <= START;
            else
                state <= BIAS;
            bias_count     <= '0;
            start_count    <= '0;
            restart        <= 1'b1;
            rotate_rstb    <= 1'b0;
            begin_search   <= 1'b0;
            regear         <= 1'b0;
            cal_fail       <= 1'b0;
            losses         <= '0;
            second_loss    <= 1'b0;
            searched_again <= 1'b0;
        end else begin
            begin_search <= 1'b0;
            regear       <= 1'b0;

            if (divider_write && state != BIAS) begin
                state          <= SEARCH;
                begin_search   <= 1'b1;
                restart        <= 1'b1;
                rotate_rstb    <= 1'b0;
                cal_fail       <= 1'b0;
                second_loss    <= 1'b0;
                searched_again <= 1'b0;
            end else begin
                case (state)
                    BIAS: begin
                        if (bias_count == 5'(BIAS_CYCLES - 1)) begin
                            state        <= SEARCH;
                            begin_search <= 1'b1;
                        end else begin
                            bias_count <= bias_count + 5'd1;
                        end
                    end

                    SEARCH: begin
                        if (search_failed) begin
                            state    <= HOLD;
                            cal_fail <= 1'b1;
                        end else if (search_finished) begin
                            state       <= START;
                            start_count <= '0;
                        end
                    end

                    START: begin
                        if (start_count != START_CYCLES)
                            start_count <= start_count + 3'd1;
                        restart     <= (start_count == 3'd0);
                        rotate_rstb <= (start_count != 3'd0);
                        if (start_count == START_CYCLES - 3'd1)
                            state <= RUN;
                    end

                    RUN: begin
                        if (locked) begin
                            second_loss    <= 1'b0;
                            searched_again <= 1'b0;
                        end

                        if (lost) begin
                            if (losses != 4'd15)
                                losses <= losses + 4'd1;

                            if (searched_again && !locked) begin
                                state    <= HOLD;
                                cal_fail <= 1'b1;
                            end else if (second_loss && !locked) begin
                                state          <= SEARCH;
                                begin_search   <= 1'b1;
                                restart        <= 1'b1;
                                rotate_rstb    <= 1'b0;
                                second_loss    <= 1'b0;
                                searched_again <= 1'b1;
                            end else begin
                                state       <= START;
                                start_count <= '0;
                                restart     <= 1'b1;
                                rotate_rstb <= 1'b0;
                                regear      <= 1'b1;
                                second_loss <= 1'b1;
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
