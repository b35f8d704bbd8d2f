`timescale 1ps/1ps

// Trains the sequencer alone on balanced trim words and a ring whose counts hit their targets
// at coarse code 500, with the walk's end set by a plusarg, and prints every state change.
// The fine integrator's whole part is a plusarg too, and with +carry_cycles the bench runs on
// after ready and prints every coarse carry and the limit flag at the end.
module rtl_sequencer_tb;

    logic        clk500 = 1'b0;
    logic        rst = 1'b0;
    logic        run = 1'b1;
    logic        restart = 1'b0;
    logic        ctle_write = 1'b0;
    logic [3:0]  ctle_value = 4'd8;
    logic        reach_value = 1'b0;
    logic [3:0]  tcode_value = 4'd0;
    logic        long_reach_value;
    logic        manual;
    logic        adapt_done = 1'b0;
    logic [4:0]  adapt_code;
    logic        word_valid = 1'b1;
    logic [31:0] data_word = 32'h0F0F0F0F;
    logic [31:0] edge_word = 32'h0F0F0F0F;
    logic        word_checked = 1'b1;
    logic        word_clean;
    logic        watchdog_tripped = 1'b0;
    logic [15:0] count = '0;
    logic        count_valid = 1'b0;
    logic [21:0] coarse_integrator;
    logic [9:0]  coarse_lsb_ppm = 10'd190;
    logic [4:0]  fine_whole;
    logic        fine_recentre_up;
    logic        fine_recentre_down;
    logic        track_limit;
    logic        count_start;
    logic        count_long;
    logic        coarse_load;
    logic [9:0]  coarse_code;
    logic        coarse_enable;
    logic        fine_load;
    logic        fine_enable;
    logic        adapt_walk;
    logic        cal;
    logic [3:0]  ctle;
    logic        reach;
    logic [3:0]  tcode;
    logic        long_reach;
    logic [2:0]  band;
    logic [39:0] trim;
    logic [3:0]  state;
    logic [7:0]  fail_code;
    logic [15:0] lock;

    int cycle = 0;
    int walk_cycles = 0;
    int adapt_after;
    int clean;
    int manual_mode;
    int long_mode;
    int fine_value;
    int carry_cycles;
    int counting = 0;
    logic long_pending = 1'b0;
    logic [3:0] shown = 4'd0;

    sequencer dut (.*);

    always #1000 clk500 = ~clk500;

    // The walk ends adapt_after cycles after it starts, or never when that is negative
    assign adapt_code = reach ? {1'b1, tcode} : {1'b0, ctle};
    assign coarse_integrator = {coarse_code, 12'd0};

    always @(posedge clk500) begin
        cycle <= cycle + 1;
        walk_cycles <= adapt_walk ? walk_cycles + 1 : 0;
        adapt_done <= adapt_walk && adapt_after >= 0 && walk_cycles + 1 >= adapt_after;

        // A count answers 20 cycles after its start
        count_valid <= 1'b0;
        if (count_start) begin
            counting <= 20;
            long_pending <= count_long;
        end else if (counting > 1) begin
            counting <= counting - 1;
        end else if (counting == 1) begin
            counting <= 0;
            count_valid <= 1'b1;
            count <= long_pending ? 16'(16384 + (int'(coarse_code) - 500))
                                  : 16'(4096 + (int'(coarse_code) - 500) / 4);
        end
    end

    initial begin
        if (!$value$plusargs("adapt_after=%d", adapt_after) || !$value$plusargs("clean=%d", clean)
            || !$value$plusargs("manual=%d", manual_mode) || !$value$plusargs("long=%d", long_mode))
            $fatal(1, "usage: +adapt_after=CYCLES +clean=0|1 +manual=0|1 +long=0|1");
        if (!$value$plusargs("fine=%d", fine_value)) fine_value = 16;
        if (!$value$plusargs("carry_cycles=%d", carry_cycles)) carry_cycles = 0;
        fine_whole = 5'(fine_value);
        manual = manual_mode != 0;
        long_reach_value = long_mode != 0;
        word_clean = clean != 0;
        #1 rst = 1'b1;
        #100 rst = 1'b0;

        // Long reach is taken from the register by a CTLE write in settle
        if (long_mode != 0) begin
            repeat (10) @(posedge clk500);
            #100 ctle_write = 1'b1;
            @(posedge clk500);
            #100 ctle_write = 1'b0;
        end

        while (cycle < 200000 && state != 4'd6 && state != 4'd7) begin
            @(posedge clk500);
            #100;
            if (state != shown) begin
                $display("state %0d %0d %0d", cycle, state, fail_code);
                shown = state;
            end
        end
        $display("end %0d %0d %0d", cycle, state, fail_code);

        repeat (carry_cycles) begin
            @(posedge clk500);
            #100;
            if (fine_recentre_up || fine_recentre_down)
                $display("carry %0d %0d %0d %0d", cycle, coarse_code, fine_recentre_up,
                         fine_recentre_down);
        end
        if (carry_cycles > 0) $display("limit %0d %0d", track_limit, coarse_code);
        $finish;
    end

endmodule
