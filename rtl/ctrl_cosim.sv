// -----------------------------------------------------------------------------
// ctrl_cosim.sv    d_cosim wrapper of ctrl for Icarus
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

// The Icarus shim passes each port in one 32-bit word and hangs on a wider
// port, so the 43 inputs arrive on two ports and the 55 outputs leave on
// three. d_cosim still sees one input and one output vector, joined in
// declaration order with the most significant bit of each port first.

module ctrl_cosim (
    input  logic [22:0] loop_in,
    input  logic [19:0] register_in,
    output logic [26:0] codes_out,
    output logic [9:0]  control_out,
    output logic [17:0] status_out
);

    logic [3:0]  coarse;
    logic [6:0]  fine_therm;
    logic [3:0]  fine_low;
    logic [2:0]  quarter;
    logic        dither;
    logic [7:0]  prop;
    logic        restart;
    logic        rotate_rstb;
    logic [2:0]  p_out;
    logic [2:0]  s_out;
    logic        mon_en;
    logic        mon_clr;
    logic [15:0] reg_rdata;
    logic        locked;
    logic        cal_fail;

    ctrl core (
        .clk            (loop_in[22]),
        .rst_n          (loop_in[21]),
        .early          (loop_in[20]),
        .mon            (loop_in[19:17]),
        .preset_en      (loop_in[16]),
        .preset_coarse  (loop_in[15:12]),
        .preset_fine    (loop_in[11:5]),
        .preset_gear    (loop_in[4:3]),
        .preset_swallow (loop_in[2:0]),
        .reg_we         (register_in[19]),
        .reg_addr       (register_in[18:16]),
        .reg_wdata      (register_in[15:0]),
        .coarse         (coarse),
        .fine_therm     (fine_therm),
        .fine_low       (fine_low),
        .quarter        (quarter),
        .dither         (dither),
        .prop           (prop),
        .restart        (restart),
        .rotate_rstb    (rotate_rstb),
        .p_out          (p_out),
        .s_out          (s_out),
        .mon_en         (mon_en),
        .mon_clr        (mon_clr),
        .reg_rdata      (reg_rdata),
        .locked         (locked),
        .cal_fail       (cal_fail)
    );

    assign codes_out   = {coarse, fine_therm, fine_low, quarter, dither, prop};
    assign control_out = {restart, rotate_rstb, p_out, s_out, mon_en, mon_clr};
    assign status_out  = {locked, cal_fail, reg_rdata};

endmodule
