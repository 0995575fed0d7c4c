// -----------------------------------------------------------------------------
// monitor_counter.sv    Frequency monitor window and wrap counter
// -----------------------------------------------------------------------------

module monitor_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [10:0] window,
    input  logic [2:0]  mon,
    output logic        mon_en,
    output logic        mon_clr,
    output logic        busy,
    output logic        done,
    output logic [13:0] reading
);

    // -------------------------------------------------------------------------
    // Window sequence
    // -------------------------------------------------------------------------
    // CLR is released one cycle before EN rises, because ripple3 must only see
    // CLR move while its gate is closed. After EN falls the ripple bits and
    // the wrap count are static, and they are read two cycles later.

    typedef enum logic [2:0] {
        IDLE,
        RELEASE,
        COUNT,
        SETTLE,
        READ
    } state_t;

    state_t      state;
    logic [10:0] cycles;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state   <= IDLE;
            cycles  <= '0;
            mon_en  <= 1'b0;
            mon_clr <= 1'b1;
            done    <= 1'b0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: begin
                    if (start) begin
                        mon_clr <= 1'b0;
                        state   <= RELEASE;
                    end
                end
                RELEASE: begin
                    mon_en <= 1'b1;
                    cycles <= window - 11'd1;
                    state  <= COUNT;
                end
                COUNT: begin
                    if (cycles == 11'd0) begin
                        mon_en <= 1'b0;
                        state  <= SETTLE;
                    end else begin
                        cycles <= cycles - 11'd1;
                    end
                end
                SETTLE: begin
                    state <= READ;
                end
                default: begin
                    mon_clr <= 1'b1;
                    done    <= 1'b1;
                    state   <= IDLE;
                end
            endcase
        end
    end

    assign busy = (state != IDLE);

    // -------------------------------------------------------------------------
    // Wrap counter
    // -------------------------------------------------------------------------
    // Clocked by the falling edge of the ripple MSB, which is the wrap of the
    // up-counting ripple chain. It is cleared together with the chain, and no
    // wrap can occur while CLR holds the chain at zero.

    logic [10:0] wraps;

    always_ff @(negedge mon[2] or posedge mon_clr) begin
        if (mon_clr)
            wraps <= '0;
        else
            wraps <= wraps + 11'd1;
    end

    // -------------------------------------------------------------------------
    // Reading
    // -------------------------------------------------------------------------

    always_ff @(posedge clk) begin
        if (!rst_n)
            reading <= '0;
        else if (state == READ)
            reading <= {wraps, mon};
    end

endmodule
