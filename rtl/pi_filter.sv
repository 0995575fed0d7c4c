// -----------------------------------------------------------------------------
// pi_filter.sv    Bang-bang proportional-integral filter with gears
// -----------------------------------------------------------------------------

module pi_filter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       early,
    input  logic [6:0] preset_fine,
    input  logic [1:0] preset_gear,
    output logic [1:0] gear,
    output logic [6:0] fine,
    output logic [2:0] quarter,
    output logic [7:0] fraction,
    output logic [7:0] prop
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
    logic [7:0]       gear_count;

    // -------------------------------------------------------------------------
    // Gains and lengths by gear
    // -------------------------------------------------------------------------

    logic [9:0] integral_gain;
    logic [4:0] fine_gain;
    logic [7:0] gear_last;

    always_comb begin
        case (gear)
            2'd0:    begin integral_gain = 10'd512; fine_gain = 5'd16; gear_last = 8'd63;  end
            2'd1:    begin integral_gain = 10'd64;  fine_gain = 5'd2;  gear_last = 8'd127; end
            2'd2:    begin integral_gain = 10'd8;   fine_gain = 5'd0;  gear_last = 8'd255; end
            default: begin integral_gain = 10'd1;   fine_gain = 5'd0;  gear_last = 8'd255; end
        endcase
    end

    // -------------------------------------------------------------------------
    // Integral step, clipped at both ends
    // -------------------------------------------------------------------------

    logic [WIDTH:0] integral_raised;
    logic [WIDTH:0] integral_lowered;

    assign integral_raised  = {1'b0, integral} + {{(WIDTH - 9){1'b0}}, integral_gain};
    assign integral_lowered = {1'b0, integral} - {{(WIDTH - 9){1'b0}}, integral_gain};

    assign integral_next = early
        ? (integral_lowered[WIDTH] ? '0           : integral_lowered[WIDTH-1:0])
        : (integral_raised[WIDTH]  ? INTEGRAL_TOP : integral_raised[WIDTH-1:0]);

    // -------------------------------------------------------------------------
    // Fine code with the proportional kick of gears 0 and 1
    // -------------------------------------------------------------------------

    logic [6:0] fine_integral;
    logic [7:0] fine_raised;
    logic [7:0] fine_lowered;
    logic [6:0] fine_next;

    assign fine_integral = integral_next[WIDTH-1:10];
    assign fine_raised   = {1'b0, fine_integral} + {3'b000, fine_gain};
    assign fine_lowered  = {1'b0, fine_integral} - {3'b000, fine_gain};

    assign fine_next = early
        ? (fine_lowered[7] ? 7'd0   : fine_lowered[6:0])
        : (fine_raised[7]  ? 7'd127 : fine_raised[6:0]);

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
    // The fraction below the fine code starts at half a step, so the quarter
    // cells begin at mid-scale with room to move both ways.

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            integral   <= {preset_fine, HALF_STEP};
            fine       <= preset_fine;
            quarter    <= 3'b011;
            prop       <= PROP_MID;
            gear       <= preset_gear;
            gear_count <= 8'd0;
        end else if (run) begin
            integral <= integral_next;
            fine     <= fine_next;
            quarter  <= quarter_next;
            prop     <= prop_next;

            if (gear != 2'd3) begin
                if (gear_count == gear_last) begin
                    gear       <= gear + 2'd1;
                    gear_count <= 8'd0;
                end else begin
                    gear_count <= gear_count + 8'd1;
                end
            end
        end
    end

    assign fraction = integral[7:0];

endmodule
