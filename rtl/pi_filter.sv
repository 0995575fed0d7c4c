// -----------------------------------------------------------------------------
// pi_filter.sv    Bang-bang proportional-integral filter with gears
// -----------------------------------------------------------------------------

module pi_filter #(
    parameter int GEAR0_PROP     = 16,
    parameter int GEAR1_PROP     = 2,
    parameter int GEAR0_INTEGRAL = 512,
    parameter int GEAR1_INTEGRAL = 64,
    parameter int GEAR2_INTEGRAL = 8,
    parameter int GEAR3_INTEGRAL = 1,
    parameter int GEAR0_CYCLES   = 32,
    parameter int GEAR1_CYCLES   = 64,
    parameter int GEAR2_CYCLES   = 96,
    parameter int GEAR0_LIMIT    = 256,
    parameter int GEAR1_LIMIT    = 256,
    parameter int GEAR2_LIMIT    = 512,
    parameter int SHIFT_WINDOW   = 16,
    parameter int GEAR0_BALANCE  = 4,
    parameter int GEAR1_BALANCE  = 2,
    parameter int GEAR2_BALANCE  = 2,
    parameter bit GEAR2_PULSE    = 1,
    parameter int TRIM_INTEGRAL  = 64,
    parameter int TRIM_STAGE     = 16,
    parameter int TRIM_STAGES    = 6
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [6:0] load_fine,
    input  logic [1:0] load_gear,
    input  logic       regear,
    input  logic       fallback,
    input  logic       run,
    input  logic       early,
    output logic [1:0] gear,
    output logic [6:0] fine_therm,
    output logic [3:0] fine_low,
    output logic [6:0] fine_integral,
    output logic [2:0] quarter,
    output logic [7:0] fraction,
    output logic [7:0] prop,
    output logic       clipped
);

    // -------------------------------------------------------------------------
    // Integral and gear state
    // -------------------------------------------------------------------------
    // The integral holds the fine code in its top seven bits and ten bits
    // below it, so one LSB is 1/1024 of a fine step.

    localparam int               WIDTH        = 17;
    localparam logic [WIDTH-1:0] INTEGRAL_TOP = '1;
    localparam logic [9:0]       HALF_STEP    = 10'b10_0000_0000;

    // P7..P1 are a thermometer of units, P0 is the PW-gated unit
    localparam logic [7:0] PROP_MID = 8'b0001_1110;

    logic [WIDTH-1:0] integral;
    logic [WIDTH-1:0] integral_next;
    logic [9:0]       gear_count;

    // -------------------------------------------------------------------------
    // Trim after a fine-code change in gear 3
    // -------------------------------------------------------------------------
    // A carry of the held code changes the frequency by the local step less
    // four cells, which can reach 0.8 step with the bank's spread, and gear
    // 3 alone needs hundreds of one-sided decisions to take that up. After
    // every carry in gear 3 the filter therefore runs TRIM_STAGES stages of
    // TRIM_STAGE decisions, with the units as in gear 2 and an integral step
    // of TRIM_INTEGRAL halved at each stage. Gear and lock windows go on.
    // The decision that arrives next was taken before the new code acted,
    // so the trim waits one decision in plain gear 3 rather than kick on it.

    logic [2:0] trim_stage;
    logic [7:0] trim_count;
    logic       trim_wait;
    logic       trimming;
    logic [2:0] trim_shift;

    assign trimming   = trim_stage != 3'd0 && !trim_wait;
    assign trim_shift = 3'(TRIM_STAGES) - trim_stage;

    // -------------------------------------------------------------------------
    // Gains and lengths by gear
    // -------------------------------------------------------------------------
    // Gears 0 to 2 end once GEARn_CYCLES decisions have passed, at the end of
    // a window of SHIFT_WINDOW decisions whose sign sum, and that of the
    // window before, lie within GEARn_BALANCE, and at GEARn_LIMIT decisions
    // at the latest. In a gear that follows its error the mean sign is the
    // frequency error over the proportional step, so balanced windows leave
    // an error that the next gear's smaller step still follows. Two windows
    // are needed because one can straddle the crossing of a large swing. The
    // lengths must be multiples of SHIFT_WINDOW.

    localparam int WINDOW_BITS = $clog2(SHIFT_WINDOW);

    logic             shifting;
    logic [WIDTH-1:0] integral_gain;
    logic [6:0]       fine_gain;
    logic [9:0]       gear_first;
    logic [9:0]       gear_last;
    logic [7:0]       balance;

    logic signed [7:0] shift_sum;
    logic signed [7:0] shift_total;
    logic              window_end;
    logic              balanced;
    logic              balanced_before;

    assign shift_total = shift_sum + (early ? -8'sd1 : 8'sd1);
    assign window_end  = gear_count[WINDOW_BITS-1:0] == WINDOW_BITS'(SHIFT_WINDOW - 1);
    assign balanced    = shift_total <= $signed(balance) && shift_total >= -$signed(balance);
    assign shifting    = run && !regear && gear != 2'd3 &&
                         ((window_end && gear_count >= gear_first && balanced && balanced_before) ||
                          gear_count == gear_last);

    always_comb begin
        case (gear)
            2'd0: begin
                integral_gain = WIDTH'(GEAR0_INTEGRAL);
                fine_gain     = 7'(GEAR0_PROP);
                gear_first    = 10'(GEAR0_CYCLES - 1);
                gear_last     = 10'(GEAR0_LIMIT - 1);
                balance       = 8'(GEAR0_BALANCE);
            end
            2'd1: begin
                integral_gain = WIDTH'(GEAR1_INTEGRAL);
                fine_gain     = 7'(GEAR1_PROP);
                gear_first    = 10'(GEAR1_CYCLES - 1);
                gear_last     = 10'(GEAR1_LIMIT - 1);
                balance       = 8'(GEAR1_BALANCE);
            end
            2'd2: begin
                integral_gain = WIDTH'(GEAR2_INTEGRAL);
                fine_gain     = 7'd0;
                gear_first    = 10'(GEAR2_CYCLES - 1);
                gear_last     = 10'(GEAR2_LIMIT - 1);
                balance       = 8'(GEAR2_BALANCE);
            end
            default: begin
                integral_gain = trimming ? WIDTH'(TRIM_INTEGRAL) >> trim_shift
                                         : WIDTH'(GEAR3_INTEGRAL);
                fine_gain     = 7'd0;
                gear_first    = '1;
                gear_last     = '1;
                balance       = '0;
            end
        endcase
    end

    // -------------------------------------------------------------------------
    // Integral step, clipped at both ends
    // -------------------------------------------------------------------------

    logic [WIDTH:0] integral_raised;
    logic [WIDTH:0] integral_lowered;
    logic           integral_clips;

    assign integral_raised  = {1'b0, integral} + {1'b0, integral_gain};
    assign integral_lowered = {1'b0, integral} - {1'b0, integral_gain};

    assign integral_next = early
        ? (integral_lowered[WIDTH] ? '0           : integral_lowered[WIDTH-1:0])
        : (integral_raised[WIDTH]  ? INTEGRAL_TOP : integral_raised[WIDTH-1:0]);

    assign integral_clips = early ? integral_lowered[WIDTH] : integral_raised[WIDTH];

    // -------------------------------------------------------------------------
    // Fine code held with hysteresis
    // -------------------------------------------------------------------------
    // The fine code follows the integral only when the integral lies more
    // than two cells outside the held step, so the cells below it span -2 to
    // +6 cells and a carry never toggles. Four cells and a fine step differ
    // by up to half a step over the corners, and a toggling carry would trap
    // the loop where four cells exceed the step and dither across the gap
    // where they fall short.

    localparam int HYSTERESIS = 512;

    logic [6:0]              fine_held;
    logic signed [WIDTH+1:0] residue;
    logic                    carry;
    logic [6:0]              fine_base;
    logic [10:0]             level;
    logic [2:0]              cells;

    assign residue   = $signed({2'b00, integral_next}) - $signed({2'b00, fine_held, 10'd0});
    assign carry     = residue < -HYSTERESIS || residue >= 1024 + HYSTERESIS;
    assign fine_base = carry ? integral_next[WIDTH-1:10] : fine_held;
    assign level     = carry ? {1'b0, integral_next[9:0]} + 11'(HYSTERESIS)
                             : residue[10:0] + 11'(HYSTERESIS);
    assign cells     = level[10:8];

    // -------------------------------------------------------------------------
    // Fine code with the proportional kick of gears 0 and 1
    // -------------------------------------------------------------------------

    logic [7:0] fine_raised;
    logic [7:0] fine_lowered;
    logic [6:0] fine_next;

    assign fine_raised  = {1'b0, fine_base} + {1'b0, fine_gain};
    assign fine_lowered = {1'b0, fine_base} - {1'b0, fine_gain};

    assign fine_next = early
        ? (fine_lowered[7] ? 7'd0   : fine_lowered[6:0])
        : (fine_raised[7]  ? 7'd127 : fine_raised[6:0]);

    // -------------------------------------------------------------------------
    // Segments of the fine bank
    // -------------------------------------------------------------------------
    // Seven thermometer cells of 16 steps above a 4-bit binary part. Both are
    // decoded ahead of their registers, so no decode glitch reaches the tank.

    function automatic logic [6:0] thermometer(input logic [6:0] code);
        return {code[6:4] > 3'd6, code[6:4] > 3'd5, code[6:4] > 3'd4, code[6:4] > 3'd3,
                code[6:4] > 3'd2, code[6:4] > 3'd1, code[6:4] > 3'd0};
    endfunction

    function automatic logic [6:0] unit_cells(input logic [2:0] count);
        return 7'((8'd1 << count) - 8'd1);
    endfunction

    // -------------------------------------------------------------------------
    // Quarter cells and units below the fine step
    // -------------------------------------------------------------------------
    // Within the held step (cells 2 to 5) the quarter cells follow the level
    // with four units on, as without hysteresis. Below and above it the units
    // move instead, down to two and up to six, so that in lock only the
    // quarter cells and the dither cell switch. A load puts the level at four
    // cells, which is the reset pattern of two quarter cells and four units.

    logic [2:0] quarter_next;
    logic [2:0] units_next;
    logic [2:0] units;
    logic [2:0] prop_units;
    logic [7:0] prop_next;

    always_comb begin
        case (cells)
            3'd0:    begin quarter_next = 3'b000; units_next = 3'd2; end
            3'd1:    begin quarter_next = 3'b000; units_next = 3'd3; end
            3'd2:    begin quarter_next = 3'b000; units_next = 3'd4; end
            3'd3:    begin quarter_next = 3'b001; units_next = 3'd4; end
            3'd4:    begin quarter_next = 3'b011; units_next = 3'd4; end
            3'd5:    begin quarter_next = 3'b111; units_next = 3'd4; end
            3'd6:    begin quarter_next = 3'b111; units_next = 3'd5; end
            default: begin quarter_next = 3'b111; units_next = 3'd6; end
        endcase
    end

    // Gear 2 and the trim drive the pulsed unit as gear 3 does, so that its
    // mean already holds the pulse's bias of half a unit for one F4 period.
    assign prop_units = (gear != 2'd2 && !trimming) ? units_next
                      : early ? units_next - 3'd1 : units_next + 3'd1;

    always_comb begin
        case (gear)
            2'd2:    prop_next = {unit_cells(prop_units), GEAR2_PULSE & ~early};
            2'd3:    prop_next = {unit_cells(prop_units), ~early};
            default: prop_next = {unit_cells(prop_units), 1'b0};
        endcase
    end

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------
    // A load (and reset) puts the fraction at half a step, so the quarter
    // cells begin at mid-scale with room to move both ways. A fallback from
    // the lock detector returns to gear 2 with the integral kept.

    always_ff @(posedge clk) begin
        if (!rst_n || load) begin
            integral        <= {load_fine, HALF_STEP};
            fine_held       <= load_fine;
            fine_therm      <= thermometer(load_fine);
            fine_low        <= load_fine[3:0];
            quarter         <= 3'b011;
            units           <= 3'd4;
            prop            <= PROP_MID;
            gear            <= load_gear;
            gear_count      <= '0;
            shift_sum       <= '0;
            balanced_before <= 1'b0;
            clipped         <= 1'b0;
            trim_stage      <= '0;
            trim_count      <= '0;
            trim_wait       <= 1'b0;
        end else begin
            clipped <= run && integral_clips;

            if (regear || fallback || shifting) begin
                shift_sum       <= '0;
                balanced_before <= 1'b0;
            end else if (run && window_end) begin
                shift_sum       <= '0;
                balanced_before <= balanced;
            end else if (run) begin
                shift_sum <= shift_total;
            end

            if (run) begin
                integral   <= integral_next;
                fine_held  <= fine_base;
                fine_therm <= thermometer(fine_next);
                fine_low   <= fine_next[3:0];
                quarter    <= quarter_next;
                units      <= units_next;
                prop       <= prop_next;
            end

            if (regear || fallback) begin
                trim_stage <= '0;
                trim_count <= '0;
                trim_wait  <= 1'b0;
            end else if (run && gear == 2'd3 && carry) begin
                trim_stage <= 3'(TRIM_STAGES);
                trim_count <= 8'(TRIM_STAGE - 1);
                trim_wait  <= 1'b1;
            end else if (run && trim_wait) begin
                trim_wait <= 1'b0;
            end else if (run && trimming) begin
                if (trim_count == 8'd0) begin
                    trim_stage <= trim_stage - 3'd1;
                    trim_count <= 8'(TRIM_STAGE - 1);
                end else begin
                    trim_count <= trim_count - 8'd1;
                end
            end

            if (regear) begin
                gear       <= 2'd0;
                gear_count <= '0;
                prop       <= {unit_cells(units), 1'b0};
            end else if (fallback) begin
                gear       <= 2'd2;
                gear_count <= '0;
            end else if (run && gear != 2'd3) begin
                if (shifting) begin
                    gear       <= gear + 2'd1;
                    gear_count <= '0;
                end else begin
                    gear_count <= gear_count + 10'd1;
                end
            end
        end
    end

    assign fraction      = integral[7:0];
    assign fine_integral = fine_held;

endmodule
