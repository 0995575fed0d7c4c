// -----------------------------------------------------------------------------
// band_search.sv    Coarse band search and fine preset from the monitor
// -----------------------------------------------------------------------------

module band_search #(
    parameter int HALF_BAND_COUNTS     = 5,
    parameter int END_TOLERANCE_COUNTS = 10,
    parameter int PRESET_GAIN          = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reset_coarse,
    input  logic        begin_search,
    input  logic [5:0]  ratio,
    output logic        read_start,
    output logic [10:0] read_window,
    input  logic        read_done,
    input  logic [13:0] reading,
    output logic [3:0]  coarse,
    output logic        load,
    output logic [6:0]  load_fine,
    output logic        finished,
    output logic        failed
);

    // -------------------------------------------------------------------------
    // Windows and targets
    // -------------------------------------------------------------------------
    // A window of W reference cycles reads W * N / 4 at the right frequency:
    // 8 N for the 32-cycle trials, 32 N for the 128-cycle preset reading.
    // The preset reading of the band that the trials choose is taken in two
    // halves. The first half already decides a band move, so a move costs a
    // half reading and not a whole one.

    localparam logic [10:0] TRIAL_WINDOW  = 11'd32;
    localparam logic [10:0] HALF_WINDOW   = 11'd64;
    localparam logic [10:0] PRESET_WINDOW = 11'd128;
    localparam logic [6:0]  MID_CODE      = 7'd64;

    logic [13:0] trial_target;
    logic [13:0] preset_target;

    assign trial_target  = {5'd0, ratio, 3'd0};
    assign preset_target = {3'd0, ratio, 5'd0};

    // -------------------------------------------------------------------------
    // Preset reading against its target
    // -------------------------------------------------------------------------
    // preset_count is the reading scaled to 128 cycles: twice the first half,
    // the sum of both halves, or a whole 128-cycle reading. difference is
    // positive when the band runs slow. The fine preset is PRESET_GAIN codes
    // a count from mid-range, clipped to the bank.

    typedef enum logic [2:0] {
        IDLE,
        TRIAL_WAIT,
        FIRST_HALF_WAIT,
        SECOND_HALF_WAIT,
        MOVED_WAIT
    } state_t;

    state_t      state;
    logic [13:0] first_half;
    logic [14:0] preset_count;

    always_comb begin
        case (state)
            FIRST_HALF_WAIT:  preset_count = {reading, 1'b0};
            SECOND_HALF_WAIT: preset_count = {1'b0, first_half} + {1'b0, reading};
            default:          preset_count = {1'b0, reading};
        endcase
    end

    logic signed [16:0] difference;
    logic        [16:0] distance;
    logic signed [20:0] preset_code;
    logic        [6:0]  preset_fine;

    assign difference  = $signed({3'b000, preset_target}) - $signed({2'b00, preset_count});
    assign distance    = difference[16] ? 17'(-difference) : 17'(difference);
    assign preset_code = 21'sd64 + 21'(difference) * 21'(PRESET_GAIN);
    assign preset_fine = preset_code < 0   ? 7'd0
                       : preset_code > 127 ? 7'd127
                       : preset_code[6:0];

    // -------------------------------------------------------------------------
    // Search state
    // -------------------------------------------------------------------------

    logic [1:0]  bit_index;
    logic [3:0]  band;
    logic [3:0]  first_band;
    logic [16:0] first_distance;
    logic [6:0]  first_fine;

    logic        movable;
    logic [3:0]  trial_band;
    logic        second_nearer;
    logic [3:0]  kept_band;
    logic [16:0] kept_distance;
    logic [6:0]  kept_fine;

    // a move never goes past an end band
    assign movable = difference[16] ? (coarse != 4'd0) : (coarse != 4'd15);

    assign trial_band = (reading <= trial_target) ? coarse : band;

    // the band read after a move is kept only when strictly nearer
    assign second_nearer = distance < first_distance;
    assign kept_band     = second_nearer ? coarse   : first_band;
    assign kept_distance = second_nearer ? distance : first_distance;
    assign kept_fine     = second_nearer ? preset_fine : first_fine;

    // Each reading is requested in the cycle its predecessor is handed back,
    // with the band already set for it.
    task automatic request(input logic [10:0] window);
        read_start  <= 1'b1;
        read_window <= window;
    endtask

    task automatic finish(input logic [3:0] final_band, input logic [16:0] final_distance,
                          input logic [6:0] final_fine);
        coarse <= final_band;
        state  <= IDLE;
        if ((final_band == 4'd0 || final_band == 4'd15) &&
                final_distance > 17'(END_TOLERANCE_COUNTS)) begin
            failed <= 1'b1;
        end else begin
            load      <= 1'b1;
            load_fine <= final_fine;
            finished  <= 1'b1;
        end
    endtask

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state          <= IDLE;
            bit_index      <= 2'd3;
            band           <= 4'd0;
            coarse         <= reset_coarse;
            first_half     <= '0;
            first_band     <= 4'd0;
            first_distance <= '0;
            first_fine     <= MID_CODE;
            read_start     <= 1'b0;
            read_window    <= TRIAL_WINDOW;
            load           <= 1'b0;
            load_fine      <= MID_CODE;
            finished       <= 1'b0;
            failed         <= 1'b0;
        end else begin
            read_start <= 1'b0;
            load       <= 1'b0;
            finished   <= 1'b0;
            failed     <= 1'b0;

            if (begin_search) begin
                bit_index <= 2'd3;
                band      <= 4'd0;
                coarse    <= 4'b1000;
                load      <= 1'b1;
                load_fine <= MID_CODE;
                state     <= TRIAL_WAIT;
                request(TRIAL_WINDOW);
            end else if (read_done) begin
                case (state)
                    // keep the trial bit while the band reads at or below the target
                    TRIAL_WAIT: begin
                        band <= trial_band;
                        if (bit_index == 2'd0) begin
                            coarse <= trial_band;
                            state  <= FIRST_HALF_WAIT;
                            request(HALF_WINDOW);
                        end else begin
                            coarse    <= trial_band | (4'b0001 << (bit_index - 2'd1));
                            bit_index <= bit_index - 2'd1;
                            request(TRIAL_WINDOW);
                        end
                    end

                    // one move at most when the band lies over half a band out
                    FIRST_HALF_WAIT: begin
                        if (distance > 17'(HALF_BAND_COUNTS) && movable) begin
                            first_band     <= coarse;
                            first_distance <= distance;
                            first_fine     <= preset_fine;
                            coarse         <= difference[16] ? coarse - 4'd1 : coarse + 4'd1;
                            state          <= MOVED_WAIT;
                            request(PRESET_WINDOW);
                        end else begin
                            first_half <= reading;
                            state      <= SECOND_HALF_WAIT;
                            request(HALF_WINDOW);
                        end
                    end

                    SECOND_HALF_WAIT: finish(coarse, distance, preset_fine);

                    MOVED_WAIT: finish(kept_band, kept_distance, kept_fine);

                    default: ;
                endcase
            end
        end
    end

endmodule
