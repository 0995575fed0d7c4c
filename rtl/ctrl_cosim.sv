// -----------------------------------------------------------------------------
// ctrl_cosim.sv    d_cosim wrapper of ctrl for Icarus
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

// The Icarus shim passes each port in one 32-bit word and hangs on a wider
// port, so the 33 outputs leave on two ports. d_cosim still sees them as one
// output vector, most significant bit of codes_out first.

module ctrl_cosim (
    input  logic [24:0] bits_in,
    output logic [22:0] codes_out,
    output logic [9:0]  control_out
);

    logic [3:0] coarse;
    logic [6:0] fine;
    logic [2:0] quarter;
    logic       dither;
    logic [7:0] prop;
    logic       restart;
    logic       rotate_rstb;
    logic [2:0] p_out;
    logic [2:0] s_out;
    logic       mon_en;
    logic       mon_clr;

    ctrl core (
        .clk           (bits_in[24]),
        .rst_n         (bits_in[23]),
        .early         (bits_in[22]),
        .mon           (bits_in[21:19]),
        .preset_coarse (bits_in[18:15]),
        .preset_fine   (bits_in[14:8]),
        .preset_gear   (bits_in[7:6]),
        .p_count       (bits_in[5:3]),
        .s_count       (bits_in[2:0]),
        .coarse        (coarse),
        .fine          (fine),
        .quarter       (quarter),
        .dither        (dither),
        .prop          (prop),
        .restart       (restart),
        .rotate_rstb   (rotate_rstb),
        .p_out         (p_out),
        .s_out         (s_out),
        .mon_en        (mon_en),
        .mon_clr       (mon_clr)
    );

    assign codes_out   = {coarse, fine, quarter, dither, prop};
    assign control_out = {restart, rotate_rstb, p_out, s_out, mon_en, mon_clr};

endmodule
