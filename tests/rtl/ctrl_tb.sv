// -----------------------------------------------------------------------------
// ctrl_tb.sv    Self-checking testbench of the loop control logic
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl_tb;

    // -------------------------------------------------------------------------
    // Clocks
    // -------------------------------------------------------------------------
    // The monitor input is a ripple counter on a 1 GHz I clock, the quarter
    // rate of 4 GHz, whose edges sit 0.25 ns off the REF grid.

    localparam real PERIOD = 8.0;

    logic clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    real  i_half = 0.5;
    logic i_clock = 1'b0;
    initial begin
        #0.25;
        forever #(i_half) i_clock = ~i_clock;
    end

    // -------------------------------------------------------------------------
    // Control logic and its wrapper
    // -------------------------------------------------------------------------

    logic        rst_n = 1'b0;
    logic        early = 1'b0;
    logic [2:0]  mon;
    logic        preset_en = 1'b1;
    logic [3:0]  preset_coarse = 4'd8;
    logic [6:0]  preset_fine = 7'd64;
    logic [1:0]  preset_gear = 2'd0;
    logic [2:0]  preset_swallow = 3'd4;
    logic [2:0]  reg_addr = 3'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we = 1'b0;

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

    ctrl dut (
        .clk           (clk),
        .rst_n         (rst_n),
        .early         (early),
        .mon           (mon),
        .preset_en     (preset_en),
        .preset_coarse (preset_coarse),
        .preset_fine   (preset_fine),
        .preset_gear   (preset_gear),
        .preset_swallow (preset_swallow),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_we        (reg_we),
        .coarse        (coarse),
        .fine_therm    (fine_therm),
        .fine_low      (fine_low),
        .quarter       (quarter),
        .dither        (dither),
        .prop          (prop),
        .restart       (restart),
        .rotate_rstb   (rotate_rstb),
        .p_out         (p_out),
        .s_out         (s_out),
        .mon_en        (mon_en),
        .mon_clr       (mon_clr),
        .reg_rdata     (reg_rdata),
        .locked        (locked),
        .cal_fail      (cal_fail)
    );

    // The wrapper is driven in the documented bit order and must match
    logic [26:0] codes_out;
    logic [9:0]  control_out;
    logic [17:0] status_out;

    ctrl_cosim wrapper (
        .loop_in     ({clk, rst_n, early, mon, preset_en, preset_coarse, preset_fine, preset_gear,
                       preset_swallow}),
        .register_in ({reg_we, reg_addr, reg_wdata}),
        .codes_out   (codes_out),
        .control_out (control_out),
        .status_out  (status_out)
    );

    // ripple3 counts I edges while its gate, sampled on the falling I edge,
    // is open, and CLR holds it at zero
    logic       gate;
    logic [2:0] ripple;

    always @(negedge i_clock) gate <= mon_en;
    always @(posedge i_clock or posedge mon_clr) begin
        if (mon_clr)
            ripple <= 3'd0;
        else if (gate)
            ripple <= ripple + 3'd1;
    end
    assign mon = ripple;

    // -------------------------------------------------------------------------
    // Filter on its own
    // -------------------------------------------------------------------------

    logic       unit_rst_n = 1'b0;
    logic       unit_load = 1'b0;
    logic [6:0] unit_fine = 7'd64;
    logic [1:0] unit_gear = 2'd0;
    logic       unit_regear = 1'b0;
    logic       unit_run = 1'b1;
    logic       unit_enable = 1'b1;

    logic [1:0] gear;
    logic [6:0] therm;
    logic [3:0] low;
    logic [6:0] fine_integral;
    logic [2:0] unit_quarter;
    logic [7:0] fraction;
    logic [7:0] unit_prop;
    logic       clipped;
    logic       unit_dither;

    pi_filter filter (
        .clk           (clk),
        .rst_n         (unit_rst_n),
        .load          (unit_load),
        .load_fine     (unit_fine),
        .load_gear     (unit_gear),
        .regear        (unit_regear),
        .fallback      (1'b0),
        .run           (unit_run),
        .early         (early),
        .gear          (gear),
        .fine_therm    (therm),
        .fine_low      (low),
        .fine_integral (fine_integral),
        .quarter       (unit_quarter),
        .fraction      (fraction),
        .prop          (unit_prop),
        .clipped       (clipped)
    );

    sigma_delta #(.WIDTH(8)) modulator (
        .clk    (clk),
        .rst_n  (unit_rst_n && !unit_load),
        .enable (unit_enable),
        .level  (fraction),
        .pulse  (unit_dither)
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

    function automatic bit is_thermometer(input logic [6:0] cells);
        return ((cells + 7'd1) & cells) == 7'd0;
    endfunction

    function automatic int code_of(input logic [6:0] cells, input logic [3:0] binary);
        int count = 0;
        for (int index = 0; index < 7; index++)
            count += cells[index];
        return 16 * count + binary;
    endfunction

    function automatic int fine();
        return code_of(fine_therm, fine_low);
    endfunction

    function automatic int unit_code();
        return code_of(therm, low);
    endfunction

    // Every output of both instances must be known after the first reset
    // edge, and the segments must form a thermometer. A reduction XOR is
    // used because $isunknown in this Icarus reports unknown on any operand
    // wider than 32 bits.
    always @(posedge clk) begin
        #1;
        if (watching) begin
            if ((^{coarse, fine_therm, fine_low, quarter, dither, prop, restart, rotate_rstb,
                   p_out, s_out, mon_en, mon_clr, reg_rdata, locked, cal_fail,
                   codes_out, control_out, status_out}) === 1'bx) begin
                unknowns++;
                $display("UNKNOWN %s: an output is X or Z (t = %0t)", current, $time);
            end
            checks++;
            if ({codes_out, control_out, status_out} !==
                    {coarse, fine_therm, fine_low, quarter, dither, prop,
                     restart, rotate_rstb, p_out, s_out, mon_en, mon_clr,
                     locked, cal_fail, reg_rdata}) begin
                failures++;
                $display("FAIL %s: wrapper vector differs from ctrl (t = %0t)", current, $time);
            end
            checks++;
            if (!is_thermometer(fine_therm) || !is_thermometer(therm)) begin
                failures++;
                $display("FAIL %s: fine segments are not a thermometer (t = %0t)", current, $time);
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

    task automatic load_unit(input logic [6:0] code, input logic [1:0] start_gear);
        @(negedge clk);
        unit_load = 1'b1;
        unit_fine = code;
        unit_gear = start_gear;
        @(posedge clk);
        #1;
        unit_load = 1'b0;
    endtask

    function automatic logic [16:0] integral();
        return filter.integral;
    endfunction

    task automatic write_register(input logic [2:0] address, input logic [15:0] data);
        @(negedge clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(posedge clk);
        #1;
        @(negedge clk);
        reg_we = 1'b0;
    endtask

    task automatic read_register(input logic [2:0] address, output logic [15:0] data);
        @(negedge clk);
        reg_addr = address;
        @(posedge clk);
        #1;
        data = reg_rdata;
    endtask

    // A 32-decision window with the given number of late decisions, lates
    // first
    task automatic window(input int lates);
        for (int decision = 0; decision < 32; decision++)
            decide(decision >= lates);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    logic [16:0] previous;
    logic [16:0] latest;
    logic [15:0] value;
    int          count;
    int          expected;
    int          edge_index;
    int          lock_edge;

    initial begin
        repeat (2) @(negedge clk);
        unit_rst_n = 1'b1;
        @(posedge clk);
        #1;
        watching = 1'b1;

        // ---------------------------------------------------------------------
        begin_case("reset_values");
        reset_to(4'd9, 7'd62, 2'd1);
        check(restart === 1'b1 && rotate_rstb === 1'b0, "restart held during reset");
        check(coarse === 4'd9 && fine() == 62, "codes from the presets");
        check(fine_therm === 7'b0000111 && fine_low === 4'd14, "62 is three cells and 14");
        check(quarter === 3'b011 && dither === 1'b0, "sub-step cells at half a step");
        check(prop === 8'b0001_1110, "proportional units at mid-scale");
        check(p_out === 3'd7 && s_out === 3'd4, "P = 7 and S = 4 out of reset");
        check(mon_en === 1'b0 && mon_clr === 1'b1, "monitor idle and cleared");
        check(reg_rdata === 16'd0 && locked === 1'b0 && cal_fail === 1'b0, "status clear");
        check(dut.filter.integral === {7'd62, 10'd512}, "integral preset");
        check(dut.filter.gear === 2'd1, "gear preset");

        // ---------------------------------------------------------------------
        begin_case("restart_timing");
        reset_to(4'd8, 7'd64, 2'd0);
        decide(1'b1);
        check(restart === 1'b1 && rotate_rstb === 1'b0, "restart held one cycle after reset");
        decide(1'b0);
        check(restart === 1'b0 && rotate_rstb === 1'b1, "restart released on the second edge");
        decide(1'b1);
        decide(1'b0);
        check(fine() == 64 && dut.filter.integral === {7'd64, 10'd512},
              "codes held until the first DIV decision");
        decide(1'b0);
        check(fine() == 80, "first decision acts on the fifth edge, 16 over the held code");
        repeat (20) decide(1'b1);
        check(restart === 1'b0 && rotate_rstb === 1'b1, "restart stays released");
        check(coarse === 4'd8, "band held in preset mode");

        // ---------------------------------------------------------------------
        begin_case("registers");
        reset_to(4'd9, 7'd62, 2'd1);
        read_register(3'd0, value);
        check(value === 16'd7, "P reads 7");
        read_register(3'd1, value);
        check(value === 16'd4, "S reads 4");
        read_register(3'd2, value);
        check(value === 16'd64, "window reads 64");
        read_register(3'd3, value);
        check(value === 16'd0, "no monitor request");
        read_register(3'd6, value);
        check(value === {5'd0, 7'd62, 4'd9}, "codes read band and fine code");
        read_register(3'd7, value);
        check(value === 16'd0, "unused address reads 0");
        write_register(3'd2, 16'd5);
        read_register(3'd2, value);
        check(value === 16'd16, "a short window is raised to 16");
        write_register(3'd2, 16'd2000);
        read_register(3'd2, value);
        check(value === 16'd1024, "a long window is cut to 1024");
        write_register(3'd2, 16'd300);
        read_register(3'd2, value);
        check(value === 16'd300, "a window in range is kept");
        write_register(3'd1, 16'd3);
        check(s_out === 3'd3 && p_out === 3'd7, "S written reaches the counters");
        @(posedge clk);
        #1;
        check(restart === 1'b1 && rotate_rstb === 1'b0, "a write to S restarts the band search");
        read_register(3'd5, value);
        check(value[10:8] === 3'd1 && value[0] === 1'b0, "status shows the search and no lock");
        write_register(3'd0, 16'd6);
        check(p_out === 3'd6, "P written reaches the counters");

        // ---------------------------------------------------------------------
        begin_case("user_reading");
        reset_to(4'd9, 7'd62, 2'd1);
        write_register(3'd2, 16'd40);
        write_register(3'd3, 16'd1);
        read_register(3'd3, value);
        check(value[2:0] === 3'b010 || value[2:0] === 3'b001, "request pending or under way");
        repeat (50) decide(1'b0);
        read_register(3'd3, value);
        check(value[2:0] === 3'b100, "reading valid after the window");
        read_register(3'd4, value);
        check(value === 16'd320, "40 cycles at 1 GHz read 320");

        // ---------------------------------------------------------------------
        // Gear 3 from reset: decisions act from the fifth edge, and four
        // windows of sum +8 give lock as the fourth ends, because the reading
        // requested after the first is back by then.
        begin_case("lock_windows");
        i_half = 0.5;
        reset_to(4'd9, 7'd64, 2'd3);
        start_up();
        edge_index = 0;
        lock_edge = -1;
        fork
            begin
                repeat (6) window(20);
            end
            begin
                while (edge_index < 192) begin
                    @(posedge clk);
                    #1;
                    edge_index++;
                    if (locked === 1'b1 && lock_edge < 0)
                        lock_edge = edge_index;
                end
            end
        join
        check(lock_edge == 129, $sformatf("lock after decision 129 (got %0d)", lock_edge));
        check(dut.lock.frequency_ok === 1'b1, "reading of 512 within 2 of 16 N");

        // a window of +24 then one of +22 is not a loss, nor are two of 24
        window(28);
        window(27);
        check(locked === 1'b1, "one window of 24 is not a loss");
        window(28);
        check(locked === 1'b1 && restart === 1'b0, "one more window of 24 is not yet lost");
        window(4);
        repeat (2) decide(1'b1);
        check(locked === 1'b1 && restart === 1'b0, "windows of +24 and -24 are not yet lost");
        window(2);
        check(locked === 1'b0 && restart === 1'b1, "a third window of 24 or more loses lock and restarts");
        check(dut.filter.gear === 2'd0, "back to gear 0 after the loss");
        read_register(3'd5, value);
        check(value[7:4] === 4'd1, "one loss counted");

        // ---------------------------------------------------------------------
        begin_case("lock_sum_limit");
        reset_to(4'd9, 7'd64, 2'd3);
        start_up();
        count = 0;
        for (int w = 0; w < 6; w++) begin
            window(21);
            count += mon_en;
        end
        check(locked === 1'b0 && count == 0 && dut.lock.good === 3'd0,
              "windows of +10 never count toward lock");
        check(restart === 1'b0 && dut.filter.gear === 2'd3, "and are no loss");
        repeat (5) window(12);
        check(locked === 1'b1, "windows of -8 give lock");

        // ---------------------------------------------------------------------
        begin_case("lock_reading_off");
        i_half = 0.5 * 512.0 / 516.0;
        reset_to(4'd9, 7'd64, 2'd3);
        start_up();
        repeat (4) window(16);
        repeat (12) decide(1'b0);
        check(dut.reading >= 14'd515 && dut.reading <= 14'd517, $sformatf("reading near 516 (got %0d)", dut.reading));
        check(locked === 1'b0 && dut.losses === 4'd1 && dut.filter.gear === 2'd0,
              "a reading 4 off 16 N is a loss, not a lock");
        i_half = 0.5;

        // ---------------------------------------------------------------------
        begin_case("fine_segments");
        count = 0;
        for (int code = 0; code < 128; code++) begin
            load_unit(7'(code), 2'd2);
            if (unit_code() != code || low !== 4'(code % 16)) count++;
        end
        check(count == 0, $sformatf("%0d of 128 codes decode wrongly", count));
        load_unit(7'd15, 2'd1);
        decide(1'b0);
        check(therm === 7'b0000001 && low === 4'd1, "15 raised by 2 steps is one cell and 1");
        decide(1'b1);
        check(therm === 7'b0000000 && low === 4'd13, "and back down to 13");

        // ---------------------------------------------------------------------
        begin_case("proportional_gear0");
        load_unit(7'd64, 2'd0);
        decide(1'b0);
        check(unit_code() == 80, "late raises fine by 16 over the held code");
        check(unit_quarter === 3'b111 && unit_prop === 8'b0011_1110,
              "a step above the held code sets three quarter cells and five units");
        decide(1'b1);
        check(unit_code() == 48 && unit_quarter === 3'b011 && unit_prop === 8'b0001_1110,
              "early lowers fine by 16 under the held code, back at mid-scale");

        // ---------------------------------------------------------------------
        begin_case("proportional_gear1");
        load_unit(7'd64, 2'd1);
        decide(1'b0);
        check(unit_code() == 66, "late raises fine by 2");
        decide(1'b1);
        check(unit_code() == 62, "early lowers fine by 2");
        check(unit_prop === 8'b0001_1110, "units idle in gear 1");

        // ---------------------------------------------------------------------
        begin_case("proportional_gear2");
        load_unit(7'd64, 2'd2);
        decide(1'b0);
        check(unit_prop === 8'b0011_1111 && unit_code() == 64,
              "late adds one unit and the pulsed unit, fine untouched");
        decide(1'b1);
        check(unit_prop === 8'b0000_1110 && unit_code() == 64, "early removes one unit, fine untouched");

        // ---------------------------------------------------------------------
        begin_case("proportional_gear3");
        load_unit(7'd64, 2'd3);
        decide(1'b0);
        check(unit_prop === 8'b0001_1111, "late enables the pulsed unit");
        decide(1'b1);
        check(unit_prop === 8'b0001_1110, "early disables the pulsed unit");
        check(unit_code() == 64, "fine untouched in gear 3");

        // ---------------------------------------------------------------------
        begin_case("quarter_cells");
        load_unit(7'd64, 2'd2);
        repeat (32) decide(1'b1);
        check(unit_quarter === 3'b001 && unit_code() == 64, "a quarter step below mid-scale");
        decide(1'b1);
        check(unit_quarter === 3'b000 && unit_code() == 64, "below a quarter step");
        load_unit(7'd64, 2'd2);
        repeat (31) decide(1'b0);
        check(unit_quarter === 3'b011, "just under three quarters");
        decide(1'b0);
        check(unit_quarter === 3'b111 && unit_code() == 64, "three quarters");

        // ---------------------------------------------------------------------
        // The held code moves only two cells past either end of its step, and
        // the units carry the level there.
        begin_case("fine_hysteresis");
        load_unit(7'd64, 2'd2);
        repeat (64) decide(1'b0);
        check(unit_code() == 64 && unit_quarter === 3'b111 && filter.units === 3'd5,
              "one step above the load: held, three quarter cells, five units");
        repeat (32) decide(1'b0);
        check(unit_code() == 64 && filter.units === 3'd6, "a cell more: six units");
        repeat (31) decide(1'b0);
        check(unit_code() == 64 && filter.units === 3'd6, "just under two cells past the step: held");
        decide(1'b0);
        check(unit_code() == 65 && unit_quarter === 3'b011 && filter.units === 3'd4,
              "two cells past the step: carry, back at mid-scale");
        repeat (64) decide(1'b1);
        check(unit_code() == 65 && unit_quarter === 3'b000 && filter.units === 3'd4,
              "half a step down: held, no quarter cell");
        repeat (64) decide(1'b1);
        check(unit_code() == 65 && filter.units === 3'd2, "two cells under the step: held, two units");
        decide(1'b1);
        check(unit_code() == 64 && unit_quarter === 3'b001 && filter.units === 3'd4,
              "past two cells under the step: carry down");

        // ---------------------------------------------------------------------
        // A carry in gear 3 starts, one decision later, six stages of 16
        // decisions with integral steps of 64 down to 2 and the units of
        // gear 2. A carry in gear 2 starts none, and a regear ends the trim.
        begin_case("carry_trim");
        load_unit(7'd64, 2'd3);
        repeat (1023) decide(1'b0);
        check(unit_code() == 64 && !filter.trimming, "gear 3: held two cells past the step, no trim");
        decide(1'b0);
        check(unit_code() == 65 && filter.trim_wait && !filter.trimming && unit_prop === 8'b0001_1111,
              "carry up: the trim waits one decision");
        previous = integral();
        decide(1'b1);
        check(previous - integral() === 17'd1 && unit_prop === 8'b0001_1110 && filter.trimming,
              "the decision waited on takes the gear 3 step and units");
        count = 0;
        for (int cycle = 0; cycle < 96; cycle++) begin
            expected = 64 >> (cycle / 16);
            previous = integral();
            decide(cycle % 2 == 1);
            latest = integral();
            if ((cycle % 2 == 1 ? previous - latest : latest - previous) !== 17'(expected))
                count++;
            if (unit_prop !== (cycle % 2 == 1 ? 8'b0000_1110 : 8'b0011_1111))
                count++;
        end
        check(count == 0, $sformatf("%0d misses in the 96 trim decisions", count));
        check(!filter.trimming && unit_code() == 65, "trim over after 96 decisions");
        previous = integral();
        decide(1'b0);
        check(integral() - previous === 17'd1 && unit_prop === 8'b0001_1111, "gear 3 step and units after the trim");
        repeat (1024) decide(1'b1);
        check(unit_code() == 65 && !filter.trimming, "held two cells under the step");
        decide(1'b1);
        check(unit_code() == 64 && filter.trim_wait, "carry down starts the trim");
        decide(1'b1);
        previous = integral();
        decide(1'b1);
        check(previous - integral() === 17'd64, "first trim step down is 64");
        @(negedge clk);
        unit_regear = 1'b1;
        @(posedge clk);
        #1;
        unit_regear = 1'b0;
        check(!filter.trimming && !filter.trim_wait && gear === 2'd0, "regear ends the trim");
        load_unit(7'd64, 2'd2);
        repeat (128) decide(1'b0);
        check(unit_code() == 65 && gear === 2'd2 && !filter.trimming && !filter.trim_wait,
              "a carry in gear 2 starts no trim");

        // ---------------------------------------------------------------------
        begin_case("integral_steps");
        for (int g = 0; g < 4; g++) begin
            expected = 512 >> (3 * g);
            if (g == 3) expected = 1;
            load_unit(7'd64, g[1:0]);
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
        load_unit(7'd120, 2'd0);
        decide(1'b0);
        check(unit_code() == 127, "proportional kick clips at the top instead of wrapping");
        check(clipped === 1'b0, "no clip while the integral has room");
        repeat (40) decide(1'b0);
        check(integral() === 17'h1FFFF && unit_code() == 127, "integral clips at the top");
        check(clipped === 1'b1, "clip flagged at the top");
        decide(1'b1);
        check(unit_code() == 111 && clipped === 1'b0, "leaves the top end on the next early decision");
        load_unit(7'd3, 2'd0);
        decide(1'b1);
        check(unit_code() == 0, "proportional kick clips at the bottom instead of wrapping");
        repeat (40) decide(1'b1);
        check(integral() === 17'h00000 && unit_code() == 0 && unit_quarter === 3'b000, "integral clips at zero");
        check(clipped === 1'b1, "clip flagged at zero");

        // ---------------------------------------------------------------------
        begin_case("sigma_delta_average");
        for (int level = 0; level < 256; level += 37) begin
            load_unit(7'd64, 2'd3);
            repeat (level) decide(1'b0);
            check(fraction === 8'(level), $sformatf("fraction walked to %0d", level));
            // alternate decisions hold the fraction at level and level + 1
            count = 0;
            for (int cycle = 0; cycle < 512; cycle++) begin
                decide(cycle % 2 == 1);
                count += unit_dither;
            end
            check(count >= 2 * level && count <= 2 * level + 2,
                  $sformatf("dither count %0d for fraction %0d.5 over 512 cycles", count, level));
        end

        // ---------------------------------------------------------------------
        begin_case("sigma_delta_hold");
        load_unit(7'd64, 2'd3);
        repeat (100) decide(1'b0);
        @(negedge clk);
        unit_run = 1'b0;
        unit_enable = 1'b0;
        count = 0;
        expected = unit_dither;
        for (int cycle = 0; cycle < 64; cycle++) begin
            decide(cycle % 2 == 1);
            count += (unit_dither != expected);
        end
        check(count == 0, "dither held while the modulator is stopped");
        @(negedge clk);
        unit_run = 1'b1;
        unit_enable = 1'b1;

        // ---------------------------------------------------------------------
        // Balanced decisions end each gear at its shortest length (32, 64
        // and 96), one-sided ones at its longest (256, 256 and 512).
        begin_case("gear_lengths");
        load_unit(7'd64, 2'd0);
        count = 0;
        for (int cycle = 1; cycle <= 400; cycle++) begin
            expected = cycle <= 32 ? 512 : cycle <= 96 ? 64 : cycle <= 192 ? 8 : 1;
            previous = integral();
            decide(cycle % 2 == 0);
            latest = integral();
            if ((cycle % 2 == 0 ? previous - latest : latest - previous) !== 17'(expected))
                count++;
        end
        check(count == 0, $sformatf("%0d of 400 balanced decisions used the wrong gear", count));
        check(gear === 2'd3, "gear 3 holds until reset");
        load_unit(7'd20, 2'd0);
        repeat (255) decide(1'b0);
        check(gear === 2'd0, "gear 0 after 255 late decisions");
        decide(1'b0);
        check(gear === 2'd1, "gear 1 after 256 late decisions");
        load_unit(7'd20, 2'd2);
        repeat (511) decide(1'b1);
        check(gear === 2'd2, "gear 2 after 511 early decisions");
        decide(1'b1);
        check(gear === 2'd3, "gear 3 after 512 early decisions");

        // ---------------------------------------------------------------------
        // A gear ends at the end of a 16-decision window whose sum and that of
        // the window before lie within its balance (4, 2 and 2).
        begin_case("gear_balance");
        load_unit(7'd64, 2'd1);
        repeat (4) begin
            repeat (9) decide(1'b0);
            repeat (7) decide(1'b1);
        end
        check(gear === 2'd2, "gear 1 ends after windows of +2");
        load_unit(7'd64, 2'd1);
        repeat (4) begin
            repeat (10) decide(1'b0);
            repeat (6) decide(1'b1);
        end
        check(gear === 2'd1, "gear 1 holds through windows of +4");
        repeat (8) decide(1'b0);
        repeat (8) decide(1'b1);
        check(gear === 2'd1, "one balanced window is not enough");
        repeat (8) decide(1'b0);
        repeat (8) decide(1'b1);
        check(gear === 2'd2, "two balanced windows end it");
        load_unit(7'd64, 2'd0);
        repeat (2) begin
            repeat (10) decide(1'b0);
            repeat (6) decide(1'b1);
        end
        check(gear === 2'd1, "gear 0 ends after windows of +4");

        // ---------------------------------------------------------------------
        begin_case("regear");
        load_unit(7'd64, 2'd2);
        repeat (10) decide(1'b0);
        @(negedge clk);
        unit_regear = 1'b1;
        @(posedge clk);
        #1;
        unit_regear = 1'b0;
        check(gear === 2'd0 && unit_prop === 8'b0001_1110, "regear returns to gear 0 at mid-scale units");
        previous = integral();
        decide(1'b0);
        check(integral() - previous === 17'd512, "gear 0 step after regear");

        // ---------------------------------------------------------------------
        // Before the first lock, one run of three one-sided windows in gear 3
        // sends the filter back to gear 2 without a restart. The next run is a
        // loss.
        begin_case("fallback");
        reset_to(4'd9, 7'd64, 2'd3);
        start_up();
        window(0);
        window(0);
        check(dut.filter.gear === 2'd3, "two windows of -32 keep gear 3");
        window(0);
        @(posedge clk);
        #1;
        check(dut.filter.gear === 2'd2 && restart === 1'b0 && dut.losses === 4'd0,
              "first three windows of -32: back to gear 2, no restart, no loss");
        for (int cycle = 0; cycle < 96; cycle++)
            decide(cycle % 2 == 0);
        check(dut.filter.gear === 2'd3, "gear 2 ends after balanced windows");
        repeat (3) window(32);
        repeat (2) decide(1'b1);
        check(dut.losses === 4'd1 && dut.filter.gear === 2'd0 && dut.steps.state !== 3'd4,
              "second run before lock: a loss, counters restarted in gear 0");

        // ---------------------------------------------------------------------
        // The swallow strap sets S out of reset in preset mode only, and a
        // write of S still restarts the band search.
        begin_case("preset_swallow");
        preset_swallow = 3'd3;
        reset_to(4'd6, 7'd55, 2'd1);
        check(s_out === 3'd3 && p_out === 3'd7, "S = 3 from the strap");
        read_register(3'd1, value);
        check(value === 16'd3, "S reads 3");
        repeat (10) decide(1'b1);
        check(restart === 1'b0 && coarse === 4'd6, "preset start at N = 31, no search");
        @(negedge clk);
        preset_en = 1'b0;
        reset_to(4'd6, 7'd55, 2'd1);
        check(s_out === 3'd4, "S = 4 out of a cold reset whatever the strap");
        repeat (70) decide(1'b1);
        check(dut.steps.state === 3'd1 && dut.search.bit_index !== 2'd3, "cold start past its first trial");
        write_register(3'd1, 16'd3);
        repeat (2) @(posedge clk);
        #1;
        check(s_out === 3'd3 && restart === 1'b1 && coarse === 4'b1000 && dut.search.bit_index === 2'd3,
              "a write of S in a cold start begins the search again");
        @(negedge clk);
        preset_en = 1'b1;
        preset_swallow = 3'd4;

        // ---------------------------------------------------------------------
        $display("ctrl_tb cases=%0d checks=%0d failures=%0d unknowns=%0d",
                 cases, checks, failures, unknowns);
        $finish;
    end

endmodule
