// -----------------------------------------------------------------------------
// ctrl.sv    Loop control logic, top level
// -----------------------------------------------------------------------------

module ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic [2:0] mon,
    input  logic [3:0] preset_coarse,
    input  logic [6:0] preset_fine,
    input  logic [1:0] preset_gear,
    input  logic [2:0] p_count,
    input  logic [2:0] s_count,
    output logic [3:0] coarse,
    output logic [6:0] fine,
    output logic [2:0] quarter,
    output logic       dither,
    output logic [7:0] prop,
    output logic       restart,
    output logic       rotate_rstb,
    output logic [2:0] p_out,
    output logic [2:0] s_out,
    output logic       mon_en,
    output logic       mon_clr
);

    // -------------------------------------------------------------------------
    // Restart and start of the filter
    // -------------------------------------------------------------------------
    // Restart stays high for one cycle after reset. The counters start on the
    // next edge and give their first DIV edge one cycle later, whose decision
    // is presented half a cycle after that, so the filter waits four cycles.

    localparam logic [2:0] START_CYCLES = 3'd4;

    logic [2:0] start_count;
    logic       run;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            start_count <= 3'd0;
            restart     <= 1'b1;
            rotate_rstb <= 1'b0;
        end else begin
            if (start_count != START_CYCLES)
                start_count <= start_count + 3'd1;
            restart     <= (start_count == 3'd0);
            rotate_rstb <= (start_count != 3'd0);
        end
    end

    assign run = (start_count == START_CYCLES);

    // -------------------------------------------------------------------------
    // Band and divider program
    // -------------------------------------------------------------------------

    always_ff @(posedge clk) begin
        if (!rst_n)
            coarse <= preset_coarse;
    end

    always_ff @(posedge clk) begin
        p_out <= p_count;
        s_out <= s_count;
    end

    // -------------------------------------------------------------------------
    // Filter and dither
    // -------------------------------------------------------------------------

    logic [1:0] gear;
    logic [7:0] fraction;

    pi_filter filter (
        .clk         (clk),
        .rst_n       (rst_n),
        .run         (run),
        .early       (early),
        .preset_fine (preset_fine),
        .preset_gear (preset_gear),
        .gear        (gear),
        .fine        (fine),
        .quarter     (quarter),
        .fraction    (fraction),
        .prop        (prop)
    );

    sigma_delta #(.WIDTH(8)) modulator (
        .clk   (clk),
        .rst_n (rst_n),
        .level (fraction),
        .pulse (dither)
    );

    // -------------------------------------------------------------------------
    // Monitor, idle until its counter is added
    // -------------------------------------------------------------------------

    assign mon_en  = 1'b0;
    assign mon_clr = 1'b1;

endmodule
