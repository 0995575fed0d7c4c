// -----------------------------------------------------------------------------
// sigma_delta.sv    First-order sigma-delta for the dither cell
// -----------------------------------------------------------------------------

module sigma_delta #(
    parameter int WIDTH = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic [WIDTH-1:0] level,
    output logic             pulse
);

    logic [WIDTH-1:0] accumulator;
    logic [WIDTH:0]   sum;

    assign sum = {1'b0, accumulator} + {1'b0, level};

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            accumulator <= '0;
            pulse       <= 1'b0;
        end else if (enable) begin
            accumulator <= sum[WIDTH-1:0];
            pulse       <= sum[WIDTH];
        end
    end

endmodule
