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
    // Targets
    // -------------------------------------------------------------------------
    // A window of W reference cycles reads W * N / 4 at the right frequency:
    // 8 N for the 32-cycle trials, 32 N for the 128-cycle preset reading.

    localparam logic [10:0] TRIAL_WINDOW  = 11'd32;
    localparam logic [10:0] PRESET_WINDOW = 11'd128;
    localparam logic [6:0]  MID_CODE      = 7'd64;

    logic [13:0] trial_target;
    logic [13:0] preset_target;

    assign trial_target  = {5'd0, ratio, 3'd0};
    assign preset_target = {3'd0, ratio, 5'd0};

    // -------------------------------------------------------------------------
    // Preset reading against its target
    // -------------------------------------------------------------------------
    // difference is positive when the band runs slow. The fine preset is
    // PRESET_GAIN codes a count from mid-range, clipped to the bank.

    logic signed [15:0] difference;
    logic        [15:0] distance;
    logic signed [19:0] preset_code;
    logic        [6:0]  preset_fine;

    assign difference  = $signed({2'b00, preset_target}) - $signed({2'b00, reading});
    assign distance    = difference[15] ? 16'(-difference) : 16'(difference);
    assign preset_code = 20'sd64 + 20'(difference) * 20'(PRESET_GAIN);
    assign preset_fine = preset_code < 0   ? 7'd0
                       : preset_code > 127 ? 7'd127
                       : preset_code[6:0];

    // -------------------------------------------------------------------------
    // Search state
    // -------------------------------------------------------------------------

    typedef enum logic [2:0] {
        IDLE,
        TRIAL,
        TRIAL_WAIT,
        PRESET,
        PRESET_WAIT
    } state_t;

    state_t      state;
    logic [1:0]  bit_index;
    logic [3:0]  band;
    logic        moved;
    logic [3:0]  first_band;
    logic [15:0] first_distance;
    logic [6:0]  first_fine;

    logic        movable;
    logic [3:0]  trial_band;
    logic [3:0]  kept_band;
    logic [15:0] kept_distance;
    logic [6:0]  kept_fine;
    logic        second_nearer;

    // a move never goes past an end band
    assign movable = difference[15] ? (coarse != 4'd0) : (coarse != 4'd15);

    assign trial_band = (reading <= trial_target) ? coarse : band;

    // the band read second is kept only when strictly nearer
    assign second_nearer = moved && (distance < first_distance);
    assign kept_band     = (moved && !second_nearer) ? first_band     : coarse;
    assign kept_distance = (moved && !second_nearer) ? first_distance : distance;
    assign kept_fine     = (moved && !second_nearer) ? first_fine     : preset_fine;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state          <= IDLE;
            bit_index      <= 2'd3;
            band           <= 4'd0;
            coarse         <= reset_coarse;
            moved          <= 1'b0;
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
                moved     <= 1'b0;
                load      <= 1'b1;
                load_fine <= MID_CODE;
                state     <= TRIAL;
            end else begin
                case (state)
                    TRIAL: begin
                        read_start  <= 1'b1;
                        read_window <= TRIAL_WINDOW;
                        state       <= TRIAL_WAIT;
                    end

                    // keep the trial bit while the band reads at or below the target
                    TRIAL_WAIT: begin
                        if (read_done) begin
                            band <= trial_band;
                            if (bit_index == 2'd0) begin
                                coarse <= trial_band;
                                state  <= PRESET;
                            end else begin
                                coarse    <= trial_band | (4'b0001 << (bit_index - 2'd1));
                                bit_index <= bit_index - 2'd1;
                                state     <= TRIAL;
                            end
                        end
                    end

                    PRESET: begin
                        read_start  <= 1'b1;
                        read_window <= PRESET_WINDOW;
                        state       <= PRESET_WAIT;
                    end

                    // one move at most when the preset lies over half a band out
                    PRESET_WAIT: begin
                        if (read_done) begin
                            if (!moved && distance > 16'(HALF_BAND_COUNTS) && movable) begin
                                moved          <= 1'b1;
                                first_band     <= coarse;
                                first_distance <= distance;
                                first_fine     <= preset_fine;
                                coarse         <= difference[15] ? coarse - 4'd1 : coarse + 4'd1;
                                state          <= PRESET;
                            end else begin
                                coarse <= kept_band;
                                state  <= IDLE;
                                if ((kept_band == 4'd0 || kept_band == 4'd15) &&
                                        kept_distance > 16'(END_TOLERANCE_COUNTS)) begin
                                    failed <= 1'b1;
                                end else begin
                                    load      <= 1'b1;
                                    load_fine <= kept_fine;
                                    finished  <= 1'b1;
                                end
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
