// -----------------------------------------------------------------------------
// monitor_cosim.sv    d_cosim wrapper of the monitor counter for Icarus
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

module monitor_cosim (
    input  logic [16:0] bits_in,
    output logic [17:0] bits_out
);

    logic        mon_en;
    logic        mon_clr;
    logic        busy;
    logic        done;
    logic [13:0] reading;

    monitor_counter counter (
        .clk     (bits_in[16]),
        .rst_n   (bits_in[15]),
        .start   (bits_in[14]),
        .window  (bits_in[13:3]),
        .mon     (bits_in[2:0]),
        .mon_en  (mon_en),
        .mon_clr (mon_clr),
        .busy    (busy),
        .done    (done),
        .reading (reading)
    );

    assign bits_out = {mon_en, mon_clr, busy, done, reading};

endmodule
