// -----------------------------------------------------------------------------
// lock_detector.sv    Lock and loss of lock from detector signs
// -----------------------------------------------------------------------------

module lock_detector #(
    parameter int WINDOW         = 32,
    parameter int LOCK_WINDOWS   = 4,
    parameter int LOCK_SUM       = 8,
    parameter int LOSS_WINDOWS   = 2,
    parameter int LOSS_SUM       = 24,
    parameter int READ_TOLERANCE = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        active,
    input  logic        early,
    input  logic        clipped,
    input  logic [5:0]  ratio,
    output logic        read_start,
    input  logic        read_done,
    input  logic [13:0] reading,
    output logic        locked,
    output logic        lost,
    output logic        fallback
);

    // -------------------------------------------------------------------------
    // Sign sum over each window
    // -------------------------------------------------------------------------
    // A late decision counts +1 and an early one -1. Windows run back to back
    // while the filter runs in its last gear.

    logic [5:0]        position;
    logic signed [7:0] sum;
    logic signed [7:0] total;
    logic [7:0]        magnitude;
    logic              window_end;
    logic              window_bad;

    assign total      = sum + (early ? -8'sd1 : 8'sd1);
    assign magnitude  = total[7] ? 8'(-total) : 8'(total);
    assign window_end = active && (position == 6'(WINDOW - 1));
    assign window_bad = window_end && (magnitude > 8'(LOCK_SUM));

    // -------------------------------------------------------------------------
    // Frequency check
    // -------------------------------------------------------------------------
    // A 64-cycle reading is requested after the first good window, so that it
    // is back before the last one ends. It must lie within READ_TOLERANCE of
    // 16 N. A reading that spans a bad window is stale and is not used.

    logic [13:0] read_target;
    logic [13:0] read_error;
    logic        reading_fits;

    assign read_target  = {4'd0, ratio, 4'd0};
    assign read_error   = (reading > read_target) ? reading - read_target : read_target - reading;
    assign reading_fits = (read_error <= 14'(READ_TOLERANCE));

    logic [2:0] good;
    logic [1:0] bad;
    logic       reading_busy;
    logic       reading_stale;
    logic       frequency_ok;
    logic       fell_back;

    // -------------------------------------------------------------------------
    // Windows, reading and loss
    // -------------------------------------------------------------------------
    // Before the first lock the final gear may still be pulling in the error
    // that gear 2 left, which its small steps take a few windows to remove.
    // The first loss of the sign windows then sends the filter back to gear 2
    // (fallback) instead of restarting the counters, and only a second one is
    // a loss.

    always_ff @(posedge clk) begin
        if (!rst_n || clear) begin
            position      <= '0;
            sum           <= '0;
            good          <= '0;
            bad           <= '0;
            reading_busy  <= 1'b0;
            reading_stale <= 1'b0;
            frequency_ok  <= 1'b0;
            read_start    <= 1'b0;
            locked        <= 1'b0;
            lost          <= 1'b0;
            fallback      <= 1'b0;
            fell_back     <= 1'b0;
        end else begin
            read_start <= 1'b0;
            lost       <= clipped;
            fallback   <= 1'b0;

            if (active) begin
                if (window_end) begin
                    position <= '0;
                    sum      <= '0;

                    if (magnitude <= 8'(LOCK_SUM)) begin
                        if (good != 3'(LOCK_WINDOWS))
                            good <= good + 3'd1;
                    end else begin
                        good          <= '0;
                        frequency_ok  <= 1'b0;
                        reading_stale <= reading_busy;
                    end

                    if (magnitude >= 8'(LOSS_SUM)) begin
                        if (bad != 2'(LOSS_WINDOWS - 1)) begin
                            bad <= bad + 2'd1;
                        end else if (!locked && !fell_back) begin
                            bad       <= '0;
                            fallback  <= 1'b1;
                            fell_back <= 1'b1;
                        end else begin
                            lost <= 1'b1;
                        end
                    end else begin
                        bad <= '0;
                    end
                end else begin
                    position <= position + 6'd1;
                    sum      <= total;
                end
            end

            if (!locked && !reading_busy && !frequency_ok && good != 3'd0) begin
                read_start   <= 1'b1;
                reading_busy <= 1'b1;
            end

            if (reading_busy && read_done) begin
                reading_busy  <= 1'b0;
                reading_stale <= 1'b0;
                if (!reading_stale && !window_bad) begin
                    frequency_ok <= reading_fits;
                    if (!reading_fits)
                        lost <= 1'b1;
                end
            end

            if (!locked && good == 3'(LOCK_WINDOWS) && frequency_ok)
                locked <= 1'b1;
        end
    end

endmodule
