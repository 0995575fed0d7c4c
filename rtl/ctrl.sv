// -----------------------------------------------------------------------------
// ctrl.sv    Loop control logic, top level
// -----------------------------------------------------------------------------

module ctrl #(
    parameter int GEAR0_PROP           = 16,
    parameter int GEAR1_PROP           = 2,
    parameter int GEAR0_INTEGRAL       = 512,
    parameter int GEAR1_INTEGRAL       = 64,
    parameter int GEAR2_INTEGRAL       = 8,
    parameter int GEAR3_INTEGRAL       = 1,
    parameter int GEAR0_CYCLES         = 32,
    parameter int GEAR1_CYCLES         = 64,
    parameter int GEAR2_CYCLES         = 96,
    parameter int GEAR0_LIMIT          = 256,
    parameter int GEAR1_LIMIT          = 256,
    parameter int GEAR2_LIMIT          = 512,
    parameter int SHIFT_WINDOW         = 16,
    parameter int GEAR0_BALANCE        = 4,
    parameter int GEAR1_BALANCE        = 2,
    parameter int GEAR2_BALANCE        = 2,
    parameter bit GEAR2_PULSE          = 1,
    parameter int TRIM_INTEGRAL        = 64,
    parameter int TRIM_STAGE           = 16,
    parameter int TRIM_STAGES          = 6,
    parameter int BIAS_CYCLES          = 25,
    parameter int HALF_BAND_COUNTS     = 5,
    parameter int END_TOLERANCE_COUNTS = 10,
    parameter int PRESET_GAIN          = 4,
    parameter int LOCK_WINDOW          = 32,
    parameter int LOCK_WINDOWS         = 4,
    parameter int LOCK_SUM             = 8,
    parameter int LOSS_WINDOWS         = 3,
    parameter int LOSS_SUM             = 24,
    parameter int READ_TOLERANCE       = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic [2:0]  mon,
    input  logic        preset_en,
    input  logic [3:0]  preset_coarse,
    input  logic [6:0]  preset_fine,
    input  logic [1:0]  preset_gear,
    input  logic [2:0]  preset_swallow,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [3:0]  coarse,
    output logic [6:0]  fine_therm,
    output logic [3:0]  fine_low,
    output logic [2:0]  quarter,
    output logic        dither,
    output logic [7:0]  prop,
    output logic        restart,
    output logic        rotate_rstb,
    output logic [2:0]  p_out,
    output logic [2:0]  s_out,
    output logic        mon_en,
    output logic        mon_clr,
    output logic [15:0] reg_rdata,
    output logic        locked,
    output logic        cal_fail
);

    // -------------------------------------------------------------------------
    // Registers and divider program
    // -------------------------------------------------------------------------

    logic [2:0]  program_count;
    logic [2:0]  swallow_count;
    logic [5:0]  ratio;
    logic [10:0] user_window;
    logic        divider_write;
    logic        user_pending;
    logic        user_grant;
    logic        user_done;
    logic [13:0] reading;
    logic [1:0]  gear;
    logic [3:0]  losses;
    logic [2:0]  state_code;
    logic [6:0]  fine_integral;

    register_block registers (
        .clk             (clk),
        .rst_n           (rst_n),
        .reset_swallow   (preset_en ? preset_swallow : 3'd4),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_we          (reg_we),
        .reg_rdata       (reg_rdata),
        .program_count   (program_count),
        .swallow_count   (swallow_count),
        .window          (user_window),
        .divider_write   (divider_write),
        .monitor_pending (user_pending),
        .monitor_grant   (user_grant),
        .monitor_done    (user_done),
        .monitor_reading (reading),
        .locked          (locked),
        .cal_fail        (cal_fail),
        .gear            (gear),
        .losses          (losses),
        .state_code      (state_code),
        .band            (coarse),
        .fine            (fine_integral)
    );

    assign p_out = program_count;
    assign s_out = swallow_count;
    assign ratio = {1'b0, program_count, 2'b00} + {3'b000, swallow_count};

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    logic begin_search;
    logic search_finished;
    logic search_failed;
    logic run;
    logic regear;
    logic lost;

    sequencer #(
        .BIAS_CYCLES (BIAS_CYCLES)
    ) steps (
        .clk             (clk),
        .rst_n           (rst_n),
        .preset_en       (preset_en),
        .divider_write   (divider_write),
        .search_finished (search_finished),
        .search_failed   (search_failed),
        .locked          (locked),
        .lost            (lost),
        .begin_search    (begin_search),
        .restart         (restart),
        .rotate_rstb     (rotate_rstb),
        .run             (run),
        .regear          (regear),
        .cal_fail        (cal_fail),
        .losses          (losses),
        .state_code      (state_code)
    );

    // -------------------------------------------------------------------------
    // Band search
    // -------------------------------------------------------------------------

    logic        search_read;
    logic [10:0] search_window;
    logic        search_done;
    logic        search_load;
    logic [6:0]  search_fine;

    band_search #(
        .HALF_BAND_COUNTS     (HALF_BAND_COUNTS),
        .END_TOLERANCE_COUNTS (END_TOLERANCE_COUNTS),
        .PRESET_GAIN          (PRESET_GAIN)
    ) search (
        .clk          (clk),
        .rst_n        (rst_n),
        .reset_coarse (preset_en ? preset_coarse : 4'b1000),
        .begin_search (begin_search),
        .ratio        (ratio),
        .read_start   (search_read),
        .read_window  (search_window),
        .read_done    (search_done),
        .reading      (reading),
        .coarse       (coarse),
        .load         (search_load),
        .load_fine    (search_fine),
        .finished     (search_finished),
        .failed       (search_failed)
    );

    // -------------------------------------------------------------------------
    // Filter and dither
    // -------------------------------------------------------------------------
    // Out of reset the filter takes the preset codes and gear, or mid-range
    // in gear 0 for a cold start. Every later load comes from the search.
    // The modulator stops with cal_fail, so the dither cell is held too.

    logic [7:0] fraction;
    logic       clipped;
    logic       fallback;
    logic [6:0] load_fine;
    logic [1:0] load_gear;

    assign load_fine = !rst_n ? (preset_en ? preset_fine : 7'd64) : search_fine;
    assign load_gear = !rst_n ? (preset_en ? preset_gear : 2'd0)  : 2'd0;

    pi_filter #(
        .GEAR0_PROP     (GEAR0_PROP),
        .GEAR1_PROP     (GEAR1_PROP),
        .GEAR0_INTEGRAL (GEAR0_INTEGRAL),
        .GEAR1_INTEGRAL (GEAR1_INTEGRAL),
        .GEAR2_INTEGRAL (GEAR2_INTEGRAL),
        .GEAR3_INTEGRAL (GEAR3_INTEGRAL),
        .GEAR0_CYCLES   (GEAR0_CYCLES),
        .GEAR1_CYCLES   (GEAR1_CYCLES),
        .GEAR2_CYCLES   (GEAR2_CYCLES),
        .GEAR0_LIMIT    (GEAR0_LIMIT),
        .GEAR1_LIMIT    (GEAR1_LIMIT),
        .GEAR2_LIMIT    (GEAR2_LIMIT),
        .SHIFT_WINDOW   (SHIFT_WINDOW),
        .GEAR0_BALANCE  (GEAR0_BALANCE),
        .GEAR1_BALANCE  (GEAR1_BALANCE),
        .GEAR2_BALANCE  (GEAR2_BALANCE),
        .GEAR2_PULSE    (GEAR2_PULSE),
        .TRIM_INTEGRAL  (TRIM_INTEGRAL),
        .TRIM_STAGE     (TRIM_STAGE),
        .TRIM_STAGES    (TRIM_STAGES)
    ) filter (
        .clk           (clk),
        .rst_n         (rst_n),
        .load          (search_load),
        .load_fine     (load_fine),
        .load_gear     (load_gear),
        .regear        (regear),
        .fallback      (fallback),
        .run           (run),
        .early         (early),
        .gear          (gear),
        .fine_therm    (fine_therm),
        .fine_low      (fine_low),
        .fine_integral (fine_integral),
        .quarter       (quarter),
        .fraction      (fraction),
        .prop          (prop),
        .clipped       (clipped)
    );

    sigma_delta #(.WIDTH(8)) modulator (
        .clk    (clk),
        .rst_n  (rst_n),
        .enable (!cal_fail),
        .level  (fraction),
        .pulse  (dither)
    );

    // -------------------------------------------------------------------------
    // Lock detector
    // -------------------------------------------------------------------------

    logic lock_read;
    logic lock_done;

    lock_detector #(
        .WINDOW         (LOCK_WINDOW),
        .LOCK_WINDOWS   (LOCK_WINDOWS),
        .LOCK_SUM       (LOCK_SUM),
        .LOSS_WINDOWS   (LOSS_WINDOWS),
        .LOSS_SUM       (LOSS_SUM),
        .READ_TOLERANCE (READ_TOLERANCE)
    ) lock (
        .clk        (clk),
        .rst_n      (rst_n),
        .clear      (!run || lost || divider_write),
        .active     (run && gear == 2'd3),
        .early      (early),
        .clipped    (clipped),
        .ratio      (ratio),
        .read_start (lock_read),
        .read_done  (lock_done),
        .reading    (reading),
        .locked     (locked),
        .lost       (lost),
        .fallback   (fallback)
    );

    // -------------------------------------------------------------------------
    // Monitor and its owner
    // -------------------------------------------------------------------------
    // The band search and the lock detector never read at the same time, and
    // each goes ahead of a register request. The owner and its window are
    // held from the grant to the reading. A reading whose owner has started
    // over (a search begun again, a lock detector cleared) is stale and is
    // not handed back, or the new search would take it for its own trial.

    typedef enum logic [1:0] {
        NOBODY,
        SEARCHER,
        DETECTOR,
        USER
    } owner_t;

    owner_t      owner;
    logic        search_waiting;
    logic        lock_waiting;
    logic        search_wants;
    logic        lock_wants;
    logic        monitor_start;
    logic [10:0] monitor_window;
    logic        monitor_done;
    logic        monitor_free;
    logic        stale;

    // A request is granted in the cycle it arrives when the monitor is free
    assign monitor_free = (owner == NOBODY);
    assign search_wants = search_waiting || search_read;
    assign lock_wants   = lock_waiting || lock_read;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            owner          <= NOBODY;
            stale          <= 1'b0;
            search_waiting <= 1'b0;
            lock_waiting   <= 1'b0;
            monitor_start  <= 1'b0;
            monitor_window <= 11'd32;
        end else begin
            monitor_start <= 1'b0;

            if (search_read)
                search_waiting <= 1'b1;
            if (lock_read)
                lock_waiting <= 1'b1;
            else if (!run)
                lock_waiting <= 1'b0;

            if ((begin_search && owner == SEARCHER) || (!run && owner == DETECTOR))
                stale <= 1'b1;

            if (monitor_free) begin
                stale <= 1'b0;
                if (search_wants) begin
                    owner          <= SEARCHER;
                    search_waiting <= 1'b0;
                    monitor_start  <= 1'b1;
                    monitor_window <= search_window;
                end else if (lock_wants) begin
                    owner          <= DETECTOR;
                    lock_waiting   <= 1'b0;
                    monitor_start  <= 1'b1;
                    monitor_window <= 11'd64;
                end else if (user_pending) begin
                    owner          <= USER;
                    monitor_start  <= 1'b1;
                    monitor_window <= user_window;
                end
            end else if (monitor_done) begin
                owner <= NOBODY;
            end
        end
    end

    assign user_grant  = monitor_free && !search_wants && !lock_wants && user_pending;
    assign search_done = monitor_done && owner == SEARCHER && !stale;
    assign lock_done   = monitor_done && owner == DETECTOR && !stale;
    assign user_done   = monitor_done && owner == USER;

    monitor_counter monitor (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (monitor_start),
        .window  (monitor_window),
        .mon     (mon),
        .mon_en  (mon_en),
        .mon_clr (mon_clr),
        .busy    (),
        .done    (monitor_done),
        .reading (reading)
    );

endmodule
