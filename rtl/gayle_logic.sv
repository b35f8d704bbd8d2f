`timescale 1ps/1ps

// Receiver slice logic: deserializer, phase detector, the two loop filter gears, CTLE
// adaptation, frequency counter, PRBS checker, sequencer and registers on clk500, with the
// watchdog on ref_clk.
// Once the watchdog trips it forces band 3, coarse 512, fine 16 and failure code 8'h50 on the
// outputs directly, because the sequencer has no clock then.
module gayle_logic (
    input  logic        clk2g,
    input  logic        clk500,
    input  logic        ref_clk,
    input  logic        rst,
    input  logic [7:0]  dout,
    input  logic [7:0]  eout,
    input  logic        reg_write,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        cal,
    output logic [3:0]  ctle,
    output logic        reach,
    output logic [3:0]  tcode,
    output logic [2:0]  band,
    output logic [9:0]  coarse,
    output logic [30:0] fine,
    output logic [39:0] trim,
    output logic [31:0] data_word,
    output logic        word_valid,
    output logic        ready,
    output logic        failed,
    output logic [7:0]  fail_code,
    output logic [3:0]  state,
    output logic [15:0] error_count
);

    localparam logic [1:0] PRBS_CHECK = 2'd1;
    localparam logic [1:0] HOLD = 2'd2;
    localparam logic [3:0] FAILED = 4'd7;
    localparam logic [3:0] READY = 4'd6;

    logic rst_2g;
    logic rst_500;
    logic rst_ref;

    logic [31:0] edge_word;
    logic signed [6:0] vote;
    logic        word_checked;
    logic        word_clean;
    logic [15:0] count;
    logic        count_valid;
    logic        tripped;

    logic [1:0]  mode;
    logic        run;
    logic        restart;
    logic [3:0]  ctle_value;
    logic        reach_value;
    logic [3:0]  tcode_value;
    logic        long_reach_value;
    logic        long_reach;
    logic        manual;
    logic        ctle_write;
    logic        errors_clear;
    logic [9:0]  coarse_lsb_ppm;
    logic [3:0]  acquire_shift;
    logic [3:0]  track_shift;

    logic        count_start;
    logic        count_long;
    logic        coarse_load;
    logic [9:0]  coarse_code;
    logic        coarse_enable;
    logic        fine_load;
    logic        fine_enable;
    logic        fine_recentre_up;
    logic        fine_recentre_down;
    logic        track_limit;
    logic        adapt_walk;
    logic [4:0]  boost;
    logic [4:0]  adapt_code;
    logic        adapt_done;
    logic        adapted;
    logic        adapt_rail;
    logic [4:0]  adapt_steps;
    logic signed [15:0] adapt_total;
    logic        sequencer_cal;
    logic [2:0]  sequencer_band;
    logic [3:0]  sequencer_state;
    logic [7:0]  sequencer_fail_code;
    logic [15:0] lock;

    logic [9:0]  coarse_filter_code;
    logic [21:0] coarse_integrator;
    logic [4:0]  fine_code;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [16:0] fine_integrator;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [4:0]  fine_output;

    // Resets
    reset_sync sync_2g (.clk(clk2g), .rst_in(rst), .rst_out(rst_2g));
    reset_sync sync_500 (.clk(clk500), .rst_in(rst), .rst_out(rst_500));
    reset_sync sync_ref (.clk(ref_clk), .rst_in(rst), .rst_out(rst_ref));

    // Data path
    deserializer deserializer (
        .clk2g(clk2g),
        .clk500(clk500),
        .rst_2g(rst_2g),
        .rst_500(rst_500),
        .dout(dout),
        .eout(eout),
        .data_word(data_word),
        .edge_word(edge_word),
        .word_valid(word_valid)
    );

    bbpd bbpd (
        .clk500(clk500),
        .rst(rst_500),
        .valid(word_valid),
        .data(data_word),
        .edges(edge_word),
        .vote(vote)
    );

    prbs_checker prbs_checker (
        .clk500(clk500),
        .rst(rst_500),
        .valid(word_valid),
        .data(data_word),
        .count_enable(mode == PRBS_CHECK),
        .clear(errors_clear),
        .checked(word_checked),
        .clean(word_clean),
        .error_count(error_count)
    );

    // Frequency and clock checks
    freq_counter freq_counter (
        .clk2g(clk2g),
        .clk500(clk500),
        .ref_clk(ref_clk),
        .rst_2g(rst_2g),
        .rst_500(rst_500),
        .rst_ref(rst_ref),
        .start(count_start),
        .long_gate(count_long),
        .count(count),
        .count_valid(count_valid)
    );

    watchdog watchdog (
        .clk500(clk500),
        .ref_clk(ref_clk),
        .rst_500(rst_500),
        .rst_ref(rst_ref),
        .restart(restart),
        .tripped(tripped)
    );

    // Control
    assign run = mode != HOLD;

    registers registers (
        .clk500(clk500),
        .rst(rst_500),
        .reg_write(reg_write),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_rdata(reg_rdata),
        .mode(mode),
        .restart(restart),
        .ctle_value(ctle_value),
        .reach_value(reach_value),
        .tcode_value(tcode_value),
        .long_reach(long_reach_value),
        .manual(manual),
        .ctle_write(ctle_write),
        .errors_clear(errors_clear),
        .coarse_lsb_ppm(coarse_lsb_ppm),
        .acquire_shift(acquire_shift),
        .track_shift(track_shift),
        .ready(ready),
        .failed(failed),
        .track_limit(track_limit),
        .state(state),
        .fail_code(fail_code),
        .band(band),
        .coarse(coarse),
        .fine_code(fine_output),
        .trim(trim),
        .error_count(error_count),
        .lock(lock),
        .ctle(ctle),
        .reach(reach),
        .tcode(tcode),
        .adapt_done(adapted),
        .adapt_rail(adapt_rail),
        .adapt_steps(adapt_steps),
        .adapt_total(adapt_total)
    );

    sequencer sequencer (
        .clk500(clk500),
        .rst(rst_500),
        .run(run),
        .restart(restart),
        .ctle_write(ctle_write),
        .ctle_value(ctle_value),
        .reach_value(reach_value),
        .tcode_value(tcode_value),
        .long_reach_value(long_reach_value),
        .manual(manual),
        .adapt_done(adapt_done),
        .adapt_code(adapt_code),
        .word_valid(word_valid),
        .data_word(data_word),
        .edge_word(edge_word),
        .word_checked(word_checked),
        .word_clean(word_clean),
        .watchdog_tripped(tripped),
        .count(count),
        .count_valid(count_valid),
        .coarse_integrator(coarse_integrator),
        .coarse_lsb_ppm(coarse_lsb_ppm),
        .fine_whole(fine_integrator[16:12]),
        .count_start(count_start),
        .count_long(count_long),
        .coarse_load(coarse_load),
        .coarse_code(coarse_code),
        .coarse_enable(coarse_enable),
        .fine_load(fine_load),
        .fine_enable(fine_enable),
        .fine_recentre_up(fine_recentre_up),
        .fine_recentre_down(fine_recentre_down),
        .track_limit(track_limit),
        .adapt_walk(adapt_walk),
        .cal(sequencer_cal),
        .ctle(ctle),
        .reach(reach),
        .tcode(tcode),
        .long_reach(long_reach),
        .band(sequencer_band),
        .trim(trim),
        .state(sequencer_state),
        .fail_code(sequencer_fail_code),
        .lock(lock)
    );

    // Joint boost code on the slice outputs, where a walk starts
    assign boost = reach ? {1'b1, tcode} : {1'b0, ctle};

    ctle_adapt ctle_adapt (
        .clk500(clk500),
        .rst(rst_500),
        .run(run),
        .walk(adapt_walk),
        .long_reach(long_reach),
        .start_code(boost),
        .word_valid(word_valid),
        .data_word(data_word),
        .edge_word(edge_word),
        .code(adapt_code),
        .done(adapt_done),
        .adapted(adapted),
        .rail(adapt_rail),
        .steps(adapt_steps),
        .last_total(adapt_total)
    );

    // Acquisition gear on the coarse code, tracking gear on the fine code with its carries into
    // the coarse code
    loop_filter #(.CODE_BITS(10), .PROPORTIONAL(3)) coarse_filter (
        .clk500(clk500),
        .rst(rst_500),
        .load(coarse_load),
        .enable(coarse_enable && run),
        .init_code(coarse_code),
        .vote(vote),
        .integral_shift(acquire_shift),
        .recentre_up(1'b0),
        .recentre_down(1'b0),
        .code(coarse_filter_code),
        .integrator(coarse_integrator)
    );

    loop_filter #(.CODE_BITS(5), .PROPORTIONAL(1), .RECENTRE(2)) fine_filter (
        .clk500(clk500),
        .rst(rst_500),
        .load(fine_load),
        .enable(fine_enable && run),
        .init_code(5'd16),
        .vote(vote),
        .integral_shift(track_shift),
        .recentre_up(fine_recentre_up),
        .recentre_down(fine_recentre_down),
        .code(fine_code),
        .integrator(fine_integrator)
    );

    // Outputs, forced to safe codes by the watchdog
    assign cal = sequencer_cal && !tripped;
    assign band = tripped ? 3'd3 : sequencer_band;
    assign coarse = tripped ? 10'd512 : coarse_filter_code;
    assign fine_output = tripped ? 5'd16 : fine_code;
    assign state = tripped ? FAILED : sequencer_state;
    assign fail_code = tripped ? 8'h50 : sequencer_fail_code;
    assign failed = state == FAILED;
    assign ready = state == READY;

    thermometer #(.CODE_BITS(5), .UNITS(31)) fine_decoder (.code(fine_output), .units(fine));

endmodule
