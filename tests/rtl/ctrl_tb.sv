// -----------------------------------------------------------------------------
// ctrl_tb.sv    Self-checking testbench of the loop control logic
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl_tb;

    // -------------------------------------------------------------------------
    // Stimulus and device
    // -------------------------------------------------------------------------

    localparam real PERIOD = 8.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       early = 1'b0;
    logic [2:0] mon = 3'b000;
    logic [3:0] preset_coarse = 4'd8;
    logic [6:0] preset_fine = 7'd64;
    logic [1:0] preset_gear = 2'd0;
    logic [2:0] p_count = 3'd7;
    logic [2:0] s_count = 3'd4;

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

    always #(PERIOD / 2) clk = ~clk;

    ctrl dut (
        .clk           (clk),
        .rst_n         (rst_n),
        .early         (early),
        .mon           (mon),
        .preset_coarse (preset_coarse),
        .preset_fine   (preset_fine),
        .preset_gear   (preset_gear),
        .p_count       (p_count),
        .s_count       (s_count),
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

    // The wrapper is driven in the documented bit order and must match
    logic [22:0] codes_out;
    logic [9:0]  control_out;

    ctrl_cosim wrapper (
        .bits_in     ({clk, rst_n, early, mon, preset_coarse, preset_fine,
                       preset_gear, p_count, s_count}),
        .codes_out   (codes_out),
        .control_out (control_out)
    );

    // -------------------------------------------------------------------------
    // Bookkeeping
    // -------------------------------------------------------------------------

    int    checks   = 0;
    int    failures = 0;
    int    unknowns = 0;
    int    cases    = 0;
    string current  = "none";
    bit    watching = 1'b0;

    task automatic begin_case(input string name);
        current = name;
        cases++;
        $display("CASE %s", name);
    endtask

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s: %s (t = %0t)", current, message, $time);
        end
    endtask

    // Every output of both instances must be known after the first reset
    // edge. A reduction XOR is used because $isunknown in this Icarus reports
    // unknown on any operand wider than 32 bits.
    always @(posedge clk) begin
        #1;
        if (watching) begin
            if ((^{coarse, fine, quarter, dither, prop, restart, rotate_rstb,
                   p_out, s_out, mon_en, mon_clr, codes_out, control_out}) === 1'bx) begin
                unknowns++;
                $display("UNKNOWN %s: an output is X or Z (t = %0t)", current, $time);
            end
            checks++;
            if ({codes_out, control_out} !== {coarse, fine, quarter, dither, prop,
                                              restart, rotate_rstb, p_out, s_out,
                                              mon_en, mon_clr}) begin
                failures++;
                $display("FAIL %s: wrapper vector differs from ctrl (t = %0t)",
                         current, $time);
            end
        end
    end

    // -------------------------------------------------------------------------
    // Sequencing helpers
    // -------------------------------------------------------------------------
    // EARLY changes on the falling edge as the detector presents it, and
    // results are read 1 ns after the rising edge that used it.

    task automatic decide(input logic decision);
        @(negedge clk);
        early = decision;
        @(posedge clk);
        #1;
    endtask

    task automatic reset_to(input logic [3:0] band, input logic [6:0] code,
                            input logic [1:0] start_gear);
        @(negedge clk);
        rst_n         = 1'b0;
        preset_coarse = band;
        preset_fine   = code;
        preset_gear   = start_gear;
        repeat (2) @(posedge clk);
        #1;
        rst_n = 1'b1;
    endtask

    // Four edges pass before the first decision is used
    task automatic start_up();
        repeat (4) decide(~early);
    endtask

    function automatic logic [16:0] integral();
        return dut.filter.integral;
    endfunction

    function automatic logic [1:0] gear();
        return dut.filter.gear;
    endfunction

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    logic [16:0] previous;
    logic [16:0] latest;
    int          count;
    int          expected;

    initial begin
        repeat (2) @(negedge clk);
        @(posedge clk);
        #1;
        watching = 1'b1;

        // ---------------------------------------------------------------------
        begin_case("reset_values");
        reset_to(4'd9, 7'd62, 2'd1);
        check(restart === 1'b1 && rotate_rstb === 1'b0, "restart held during reset");
        check(coarse === 4'd9 && fine === 7'd62, "codes from the presets");
        check(quarter === 3'b011 && dither === 1'b0, "sub-step cells at half a step");
        check(prop === 8'b0001_1110, "proportional units at mid-scale");
        check(p_out === 3'd7 && s_out === 3'd4, "divider program passed through");
        check(mon_en === 1'b0 && mon_clr === 1'b1, "monitor idle and cleared");
        check(integral() === {7'd62, 10'd512}, "integral preset");
        check(gear() === 2'd1, "gear preset");

        // ---------------------------------------------------------------------
        begin_case("restart_timing");
        reset_to(4'd8, 7'd64, 2'd0);
        decide(1'b1);
        check(restart === 1'b1 && rotate_rstb === 1'b0, "restart held one cycle after reset");
        decide(1'b0);
        check(restart === 1'b0 && rotate_rstb === 1'b1, "restart released on the second edge");
        decide(1'b1);
        decide(1'b0);
        check(fine === 7'd64 && integral() === {7'd64, 10'd512}, "codes held until the first DIV decision");
        decide(1'b0);
        check(fine === 7'd81, "first decision acts on the fifth edge");
        repeat (20) decide(1'b1);
        check(restart === 1'b0 && rotate_rstb === 1'b1, "restart stays released");

        // ---------------------------------------------------------------------
        begin_case("proportional_gear0");
        reset_to(4'd8, 7'd64, 2'd0);
        start_up();
        decide(1'b0);
        check(fine === 7'd81 && quarter === 3'b000, "late raises fine by 16 over the integral");
        check(prop === 8'b0001_1110, "units idle in gear 0");
        decide(1'b1);
        check(fine === 7'd48 && quarter === 3'b011, "early lowers fine by 16 under the integral");

        // ---------------------------------------------------------------------
        begin_case("proportional_gear1");
        reset_to(4'd8, 7'd64, 2'd1);
        start_up();
        decide(1'b0);
        check(fine === 7'd66, "late raises fine by 2");
        decide(1'b1);
        check(fine === 7'd62, "early lowers fine by 2");
        check(prop === 8'b0001_1110, "units idle in gear 1");

        // ---------------------------------------------------------------------
        begin_case("proportional_gear2");
        reset_to(4'd8, 7'd64, 2'd2);
        start_up();
        decide(1'b0);
        check(prop === 8'b0011_1110 && fine === 7'd64, "late adds one unit, fine untouched");
        decide(1'b1);
        check(prop === 8'b0000_1110 && fine === 7'd64, "early removes one unit, fine untouched");

        // ---------------------------------------------------------------------
        begin_case("proportional_gear3");
        reset_to(4'd8, 7'd64, 2'd3);
        start_up();
        decide(1'b0);
        check(prop === 8'b0001_1111, "late enables the pulsed unit");
        decide(1'b1);
        check(prop === 8'b0001_1110, "early disables the pulsed unit");
        check(fine === 7'd64, "fine untouched in gear 3");

        // ---------------------------------------------------------------------
        begin_case("quarter_cells");
        reset_to(4'd8, 7'd64, 2'd2);
        start_up();
        repeat (32) decide(1'b1);
        check(quarter === 3'b001 && fine === 7'd64, "a quarter step below mid-scale");
        decide(1'b1);
        check(quarter === 3'b000 && fine === 7'd64, "below a quarter step");
        reset_to(4'd8, 7'd64, 2'd2);
        start_up();
        repeat (31) decide(1'b0);
        check(quarter === 3'b011, "just under three quarters");
        decide(1'b0);
        check(quarter === 3'b111 && fine === 7'd64, "three quarters");
        repeat (32) decide(1'b0);
        check(quarter === 3'b000 && fine === 7'd65, "carry into the fine code");

        // ---------------------------------------------------------------------
        begin_case("integral_steps");
        for (int g = 0; g < 4; g++) begin
            expected = 512 >> (3 * g);
            if (g == 3) expected = 1;
            reset_to(4'd8, 7'd64, g[1:0]);
            start_up();
            previous = integral();
            decide(1'b0);
            latest = integral();
            check(latest - previous === 17'(expected), $sformatf("gear %0d raises by %0d", g, expected));
            decide(1'b1);
            decide(1'b1);
            check(previous - integral() === 17'(expected), $sformatf("gear %0d lowers by %0d", g, expected));
        end

        // ---------------------------------------------------------------------
        begin_case("clipping");
        reset_to(4'd8, 7'd120, 2'd0);
        start_up();
        decide(1'b0);
        check(fine === 7'd127, "proportional kick clips at the top instead of wrapping");
        repeat (40) decide(1'b0);
        check(integral() === 17'h1FFFF && fine === 7'd127, "integral clips at the top");
        decide(1'b1);
        check(fine === 7'd111, "leaves the top end on the next early decision");
        reset_to(4'd8, 7'd3, 2'd0);
        start_up();
        decide(1'b1);
        check(fine === 7'd0, "proportional kick clips at the bottom instead of wrapping");
        repeat (40) decide(1'b1);
        check(integral() === 17'h00000 && fine === 7'd0 && quarter === 3'b000, "integral clips at zero");

        // ---------------------------------------------------------------------
        begin_case("sigma_delta_average");
        for (int level = 0; level < 256; level += 37) begin
            reset_to(4'd8, 7'd64, 2'd3);
            start_up();
            repeat (level) decide(1'b0);
            check(dut.fraction === 8'(level), $sformatf("fraction walked to %0d", level));
            // alternate decisions hold the fraction at level and level + 1
            count = 0;
            for (int cycle = 0; cycle < 512; cycle++) begin
                decide(cycle % 2 == 1);
                count += dither;
            end
            check(count >= 2 * level && count <= 2 * level + 2,
                  $sformatf("dither count %0d for fraction %0d.5 over 512 cycles", count, level));
        end

        // ---------------------------------------------------------------------
        begin_case("gear_lengths");
        reset_to(4'd8, 7'd64, 2'd0);
        start_up();
        count = 0;
        for (int cycle = 1; cycle <= 700; cycle++) begin
            expected = cycle <= 64 ? 512 : cycle <= 192 ? 64 : cycle <= 448 ? 8 : 1;
            previous = integral();
            decide(cycle % 2 == 0);
            latest = integral();
            if ((cycle % 2 == 0 ? previous - latest : latest - previous) !== 17'(expected))
                count++;
        end
        check(count == 0, $sformatf("%0d of 700 decisions used the wrong gear", count));
        check(gear() === 2'd3, "gear 3 holds until reset");
        reset_to(4'd8, 7'd64, 2'd2);
        start_up();
        repeat (255) decide(1'b0);
        check(gear() === 2'd2, "gear 2 after 255 decisions");
        decide(1'b0);
        check(gear() === 2'd3, "gear 3 after 256 decisions");

        // ---------------------------------------------------------------------
        begin_case("program_passthrough");
        @(negedge clk);
        p_count = 3'd7;
        s_count = 3'd3;
        @(posedge clk);
        #1;
        check(p_out === 3'd7 && s_out === 3'd3, "swallow count follows on the next edge");

        // ---------------------------------------------------------------------
        $display("ctrl_tb cases=%0d checks=%0d failures=%0d unknowns=%0d",
                 cases, checks, failures, unknowns);
        $finish;
    end

endmodule
