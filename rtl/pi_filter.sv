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
    parameter int GEAR0_CYCLES   = 64,
    parameter int GEAR1_CYCLES   = 128,
    parameter int GEAR2_CYCLES   = 256
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [6:0] load_fine,
    input  logic [1:0] load_gear,
    input  logic       regear,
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

    // P7..P1 are a thermometer around four units, P0 is the PW-gated unit
    localparam logic [7:0] PROP_MID  = 8'b0001_1110;
    localparam logic [7:0] PROP_UP   = 8'b0011_1110;
    localparam logic [7:0] PROP_DOWN = 8'b0000_1110;

    logic [WIDTH-1:0] integral;
    logic [WIDTH-1:0] integral_next;
    logic [9:0]       gear_count;

    // -------------------------------------------------------------------------
    // Gains and lengths by gear
    // -------------------------------------------------------------------------

    logic [WIDTH-1:0] integral_gain;
    logic [6:0]       fine_gain;
    logic [9:0]       gear_last;

    always_comb begin
        case (gear)
            2'd0: begin
                integral_gain = WIDTH'(GEAR0_INTEGRAL);
                fine_gain     = 7'(GEAR0_PROP);
                gear_last     = 10'(GEAR0_CYCLES - 1);
            end
            2'd1: begin
                integral_gain = WIDTH'(GEAR1_INTEGRAL);
                fine_gain     = 7'(GEAR1_PROP);
                gear_last     = 10'(GEAR1_CYCLES - 1);
            end
            2'd2: begin
                integral_gain = WIDTH'(GEAR2_INTEGRAL);
                fine_gain     = 7'd0;
                gear_last     = 10'(GEAR2_CYCLES - 1);
            end
            default: begin
                integral_gain = WIDTH'(GEAR3_INTEGRAL);
                fine_gain     = 7'd0;
                gear_last     = '1;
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
    // Fine code with the proportional kick of gears 0 and 1
    // -------------------------------------------------------------------------

    logic [6:0] fine_next_integral;
    logic [7:0] fine_raised;
    logic [7:0] fine_lowered;
    logic [6:0] fine_next;

    assign fine_next_integral = integral_next[WIDTH-1:10];
    assign fine_raised        = {1'b0, fine_next_integral} + {1'b0, fine_gain};
    assign fine_lowered       = {1'b0, fine_next_integral} - {1'b0, fine_gain};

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

    // -------------------------------------------------------------------------
    // Proportional units and quarter cells
    // -------------------------------------------------------------------------

    logic [7:0] prop_next;
    logic [1:0] quarter_level;
    logic [2:0] quarter_next;

    assign quarter_level = integral_next[9:8];

    always_comb begin
        case (gear)
            2'd2:    prop_next = early ? PROP_DOWN : PROP_UP;
            2'd3:    prop_next = {PROP_MID[7:1], ~early};
            default: prop_next = PROP_MID;
        endcase
    end

    always_comb begin
        case (quarter_level)
            2'd0:    quarter_next = 3'b000;
            2'd1:    quarter_next = 3'b001;
            2'd2:    quarter_next = 3'b011;
            default: quarter_next = 3'b111;
        endcase
    end

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------
    // A load (and reset) puts the fraction at half a step, so the quarter
    // cells begin at mid-scale with room to move both ways.

    always_ff @(posedge clk) begin
        if (!rst_n || load) begin
            integral   <= {load_fine, HALF_STEP};
            fine_therm <= thermometer(load_fine);
            fine_low   <= load_fine[3:0];
            quarter    <= 3'b011;
            prop       <= PROP_MID;
            gear       <= load_gear;
            gear_count <= '0;
            clipped    <= 1'b0;
        end else begin
            clipped <= run && integral_clips;

            if (run) begin
                integral   <= integral_next;
                fine_therm <= thermometer(fine_next);
                fine_low   <= fine_next[3:0];
                quarter    <= quarter_next;
                prop       <= prop_next;
            end

            if (regear) begin
                gear       <= 2'd0;
                gear_count <= '0;
                prop       <= PROP_MID;
            end else if (run && gear != 2'd3) begin
                if (gear_count == gear_last) begin
                    gear       <= gear + 2'd1;
                    gear_count <= '0;
                end else begin
                    gear_count <= gear_count + 10'd1;
                end
            end
        end
    end

    assign fraction      = integral[7:0];
    assign fine_integral = integral[WIDTH-1:10];

endmodule
