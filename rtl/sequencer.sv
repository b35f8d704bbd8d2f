`timescale 1ps/1ps

// Training sequencer on clk500. It raises cal and applies the CTLE code on entering settle,
// trims the eight sampler offsets, searches the ring bands, sets the coarse DAC code from
// frequency counts and closes the phase loop, first in the acquisition gear on the coarse code
// and then in the tracking gear on the fine code, where ctle_adapt walks the joint boost code
// unless the manual bit is set. Every step has a time-out, and a failure stops training with a
// sticky code until reset or a restart. A CTLE write during settle is applied at once, a later
// one is held until ready and then starts a trim, a new phase lock and a new walk. Once the
// tracking gear runs, the fine integrator is kept near its middle by carrying into the coarse
// code, so the loop follows the ring's drift with temperature and supply.
module sequencer (
    input  logic        clk500,
    input  logic        rst,
    input  logic        run,
    input  logic        restart,
    input  logic        ctle_write,
    input  logic [3:0]  ctle_value,
    input  logic        reach_value,
    input  logic [3:0]  tcode_value,
    input  logic        long_reach_value,
    input  logic        manual,
    input  logic        adapt_done,
    input  logic [4:0]  adapt_code,
    input  logic        word_valid,
    input  logic [31:0] data_word,
    input  logic [31:0] edge_word,
    input  logic        word_checked,
    input  logic        word_clean,
    input  logic        watchdog_tripped,
    input  logic [15:0] count,
    input  logic        count_valid,
    input  logic [21:0] coarse_integrator,
    input  logic [9:0]  coarse_lsb_ppm,
    input  logic [4:0]  fine_whole,
    output logic        count_start,
    output logic        count_long,
    output logic        coarse_load,
    output logic [9:0]  coarse_code,
    output logic        coarse_enable,
    output logic        fine_load,
    output logic        fine_enable,
    output logic        fine_recentre_up,
    output logic        fine_recentre_down,
    output logic        track_limit,
    output logic        adapt_walk,
    output logic        cal,
    output logic [3:0]  ctle,
    output logic        reach,
    output logic [3:0]  tcode,
    output logic        long_reach,
    output logic [2:0]  band,
    output logic [39:0] trim,
    output logic [3:0]  state,
    output logic [7:0]  fail_code,
    output logic [15:0] lock
);

    typedef enum logic [3:0] {
        SETTLE = 4'd0,
        TRIM = 4'd1,
        BAND_SEARCH = 4'd2,
        FREQUENCY = 4'd3,
        ACQUIRE = 4'd4,
        TRACK = 4'd5,
        READY = 4'd6,
        FAILED = 4'd7,
        ADAPT = 4'd8
    } state_t;

    typedef enum logic [1:0] {
        WAIT,
        MEASURE,
        RESULT,
        CORRECT
    } phase_t;

    // Step times and time-outs in clk500 cycles, 2 ns each at 500 MHz
    localparam logic [14:0] SETTLE_CYCLES = 15'd500;
    localparam logic [14:0] SETTLE_TIMEOUT = 15'd1000;
    localparam logic [14:0] TRIM_TIMEOUT = 15'd2000;
    localparam logic [14:0] BAND_TIMEOUT = 15'd14000;
    localparam logic [14:0] FREQUENCY_TIMEOUT = 15'd16000;
    localparam logic [14:0] LOCK_TIMEOUT = 15'd8000;
    localparam logic [14:0] ADAPT_TIMEOUT = 15'd9000;
    // A long-reach walk can take 32 counts and a step back, about 16800 cycles
    localparam logic [14:0] LONG_ADAPT_TIMEOUT = 15'd17500;
    localparam logic [9:0]  CAL_SETTLE = 10'd600;
    localparam logic [6:0]  TRIM_WAIT = 7'd4;
    localparam logic [6:0]  RING_WAIT = 7'd16;
    localparam logic [6:0]  TRIM_WORDS = 7'd64;
    localparam logic [8:0]  LOCK_WINDOW = 9'd256;
    localparam logic [10:0] CLEAN_WORDS = 11'd1024;

    // Trim counts of 512 samples: half, and the band of 40% to 60%
    localparam logic [9:0]  HALF = 10'd256;
    localparam logic [9:0]  BAND_LOW = 10'd205;
    localparam logic [9:0]  BAND_HIGH = 10'd307;

    // Frequency counts: targets, and the farthest that a band may be (6%)
    localparam logic [15:0] SHORT_TARGET = 16'd4096;
    localparam logic [15:0] LONG_TARGET = 16'd16384;
    localparam logic [11:0] BAND_LIMIT = 12'd246;
    localparam logic [3:0]  CORRECTION_LIMIT = 4'd6;

    // One long count is 1e6 / 16384 ppm, 977 in sixteenths of a ppm
    localparam logic [9:0]  LONG_PPM_Q4 = 10'd977;

    // Coarse carries. A fine integrator at 24 or above moves the coarse code up one and
    // the fine segment down two units, which is one coarse LSB (about 190 against 98 ppm),
    // and 8 or below does the opposite. The band of 9 to 23 is wider than a coarse step
    // with its worst mismatch (540 ppm), so a bad carry never bounces straight back.
    localparam logic [4:0]  CARRY_HIGH = 5'd24;
    localparam logic [4:0]  CARRY_LOW = 5'd8;
    localparam logic [5:0]  CARRY_GAP = 6'd32;

    logic [2:0]   trip_sync;
    logic         ctle_pending;
    logic [9:0]   cal_age;
    logic         cal_settled;
    logic         retrain;
    logic [3:0]   last_state;
    logic [14:0]  timer;
    logic [14:0]  lock_elapsed;
    logic         step_entry;
    logic [14:0]  elapsed;
    phase_t       phase;
    logic [6:0]   wait_count;
    logic [6:0]   words;

    logic [2:0]       trim_step;
    logic [7:0][9:0]  ones;
    logic [7:0][9:0]  first_count;
    logic [7:0][4:0]  search_code;
    logic [7:0][3:0]  word_ones;
    logic [7:0][4:0]  trim_decided;
    logic [7:0][4:0]  neighbour;
    logic [7:0][4:0]  trim_chosen;
    logic [7:0]       trim_bad;
    logic [7:0][9:0]  rail_count;
    logic [2:0]       bad_index;
    logic [2:0]       search_bit;

    logic [2:0]   best_band;
    logic [11:0]  best_error;
    logic [15:0]  best_count;
    logic signed [13:0] count_error;
    logic [11:0]  count_distance;
    logic         better;
    logic [15:0]  band_count;

    logic         long_count;
    logic [3:0]   frequency_bit;
    logic [9:0]   code_decided;
    logic         fast;
    logic [21:0]  long_distance;
    logic [21:0]  remaining;
    logic [13:0]  lsb_q4;
    logic [3:0]   steps;
    logic [3:0]   correction;
    logic [11:0]  corrected;
    logic signed [13:0] last_error;
    logic         last_long;

    logic [21:0]  reference;
    logic [22:0]  drift;
    logic         drifted;
    logic [8:0]   window;
    logic [10:0]  clean_words;
    logic [10:0]  rounded;
    logic [5:0]   carry_wait;
    logic         carry_up;
    logic         carry_down;

    // Ones in this word for each sampler, eight bits each
    always_comb begin
        for (int i = 0; i < 8; i++) begin
            word_ones[i] = '0;
            for (int k = 0; k < 8; k++)
                word_ones[i] = word_ones[i] + 4'(i < 4 ? data_word[4 * k + (i % 4)]
                                                      : edge_word[4 * k + (i % 4)]);
        end
    end

    // Trim decisions: search bit, neighbour code and the result of the recounts
    assign search_bit = 3'd4 - trim_step;

    always_comb begin
        logic [9:0] distance_first;
        logic [9:0] distance_second;
        logic       accepted;
        logic [4:0] code;
        for (int i = 0; i < 8; i++) begin
            code = trim[5 * i +: 5];
            if (ones[i] <= HALF) code[search_bit] = 1'b0;
            if (search_bit != 3'd0) code[search_bit - 3'd1] = 1'b1;
            trim_decided[i] = code;

            neighbour[i] = (search_code[i] == 5'd31) ? 5'd30 : search_code[i] + 5'd1;

            distance_first = (first_count[i] > HALF) ? first_count[i] - HALF
                                                     : HALF - first_count[i];
            distance_second = (ones[i] > HALF) ? ones[i] - HALF : HALF - ones[i];
            trim_chosen[i] = (distance_first <= distance_second) ? search_code[i] : neighbour[i];
            rail_count[i] = (distance_first <= distance_second) ? first_count[i] : ones[i];
            accepted = (first_count[i] >= BAND_LOW && first_count[i] <= BAND_HIGH)
                       || (ones[i] >= BAND_LOW && ones[i] <= BAND_HIGH)
                       || (first_count[i] > HALF && ones[i] < HALF)
                       || (first_count[i] < HALF && ones[i] > HALF);

            // A rail code fails only when its own count still asks for a code beyond it
            trim_bad[i] = !accepted
                          || (trim_chosen[i] == 5'd31 && rail_count[i] > BAND_HIGH)
                          || (trim_chosen[i] == 5'd0 && rail_count[i] < BAND_LOW);
        end
        bad_index = '0;
        for (int i = 7; i >= 0; i--)
            if (trim_bad[i]) bad_index = 3'(i);
    end

    // Count errors for LOCK
    function automatic logic signed [13:0] saturate(input logic signed [17:0] value);
        if (value > 18'sd8191) return 14'sd8191;
        else if (value < -18'sd8192) return -14'sd8192;
        else return value[13:0];
    endfunction

    assign count_error = saturate($signed({2'b00, count}) - $signed({2'b00, SHORT_TARGET}));

    // Band search: distance of a short count from its target
    always_comb begin
        logic [15:0] magnitude;
        magnitude = (count > SHORT_TARGET) ? count - SHORT_TARGET : SHORT_TARGET - count;
        count_distance = (magnitude > 16'd4095) ? 12'd4095 : 12'(magnitude);
    end
    assign better = count_distance < best_error;
    assign band_count = better ? count : best_count;

    // Frequency search and correction
    always_comb begin
        code_decided = coarse_code;
        if (count >= SHORT_TARGET) code_decided[frequency_bit] = 1'b0;
        if (frequency_bit != 4'd0) code_decided[frequency_bit - 4'd1] = 1'b1;
    end

    always_comb begin
        logic [15:0] magnitude;
        magnitude = (count > LONG_TARGET) ? count - LONG_TARGET : LONG_TARGET - count;
        long_distance = (magnitude > 16'd4095) ? 22'd4095 : 22'(magnitude);
    end

    assign lsb_q4 = {coarse_lsb_ppm, 4'd0};
    assign correction = steps + 4'({remaining, 1'b0} > 23'(lsb_q4));
    assign corrected = fast ? {2'b00, coarse_code} - 12'(correction)
                            : {2'b00, coarse_code} + 12'(correction);

    // Phase lock: drift of the coarse integrator and its rounded code
    assign drift = {1'b0, coarse_integrator} - {1'b0, reference};
    assign drifted = drift[22] ? (-drift > 23'd4096) : (drift > 23'd4096);
    assign rounded = {1'b0, coarse_integrator[21:12]} + 11'(coarse_integrator[11]);

    // The first trim count waits for the step that cal or a CTLE change sends through the
    // gain stages' couplings to die out, six time constants at ss or 800 ns. The wait is
    // counted in clk500 cycles from the change on ctle, and 600 of them last 826 ns even at
    // the fastest ring that training can reach (1376 ps a cycle), or 1.2 us at 4 GHz.
    assign cal_settled = cal_age == CAL_SETTLE;

    // Step timer, zero on the first cycle of a step. Phase lock's time-out covers acquisition
    // and tracking but not the walk between them, so the timer carries on from acquisition.
    assign step_entry = state != last_state
                        && !(state == TRACK && (last_state == ACQUIRE || last_state == ADAPT));
    assign elapsed = step_entry ? '0 : timer;

    // Carries once the tracking gear runs, at least CARRY_GAP cycles apart so that the
    // integrator has seen the step before the next decision
    assign carry_up = fine_enable && carry_wait == '0 && fine_whole >= CARRY_HIGH;
    assign carry_down = fine_enable && carry_wait == '0 && fine_whole <= CARRY_LOW;

    assign adapt_walk = state == ADAPT;
    assign lock = {state == TRACK || state == READY || state == ADAPT, last_long, last_error};

    always_ff @(posedge clk500 or posedge rst) begin
        if (rst) begin
            trip_sync <= '0;
            ctle_pending <= 1'b0;
            cal_age <= '0;
            retrain <= 1'b0;
            state <= SETTLE;
            last_state <= SETTLE;
            timer <= '0;
            lock_elapsed <= '0;
            phase <= WAIT;
            wait_count <= '0;
            words <= '0;
            fail_code <= '0;
            count_start <= 1'b0;
            count_long <= 1'b0;
            coarse_load <= 1'b1;
            coarse_code <= 10'd512;
            coarse_enable <= 1'b0;
            fine_load <= 1'b0;
            fine_enable <= 1'b0;
            fine_recentre_up <= 1'b0;
            fine_recentre_down <= 1'b0;
            track_limit <= 1'b0;
            carry_wait <= '0;
            cal <= 1'b1;
            ctle <= 4'd8;
            reach <= 1'b0;
            tcode <= 4'd0;
            long_reach <= 1'b0;
            band <= 3'd3;
            trim <= {8{5'd16}};
            trim_step <= '0;
            ones <= '0;
            first_count <= '0;
            search_code <= '0;
            best_band <= '0;
            best_error <= '0;
            best_count <= '0;
            long_count <= 1'b0;
            frequency_bit <= '0;
            fast <= 1'b0;
            remaining <= '0;
            steps <= '0;
            last_error <= '0;
            last_long <= 1'b0;
            reference <= '0;
            window <= '0;
            clean_words <= '0;
        end else begin
            trip_sync <= {trip_sync[1:0], watchdog_tripped};
            count_start <= 1'b0;
            fine_load <= 1'b0;
            fine_recentre_up <= 1'b0;
            fine_recentre_down <= 1'b0;
            if (ctle_write) ctle_pending <= 1'b1;
            if (!cal_settled) cal_age <= cal_age + 10'd1;

            if (run) begin
                last_state <= state;
                if (elapsed != '1) timer <= elapsed + 15'd1;
            end

            if (restart) begin
                state <= SETTLE;
                timer <= '0;
                retrain <= 1'b0;
                fail_code <= '0;
                phase <= WAIT;
                coarse_load <= 1'b1;
                coarse_code <= 10'd512;
                coarse_enable <= 1'b0;
                fine_load <= 1'b1;
                fine_enable <= 1'b0;
                track_limit <= 1'b0;
                carry_wait <= '0;
                cal <= 1'b1;
                ctle <= ctle_value;
                reach <= reach_value;
                tcode <= tcode_value;
                long_reach <= long_reach_value;
                ctle_pending <= 1'b0;
                cal_age <= '0;
                band <= 3'd3;
                trim <= {8{5'd16}};
            end else if (trip_sync[1] && !trip_sync[2]) begin
                state <= FAILED;
                fail_code <= 8'h50;
                cal <= 1'b0;
                coarse_load <= 1'b0;
                coarse_enable <= 1'b0;
                fine_enable <= 1'b0;
            end else if (run) begin
                case (state)

                    SETTLE: begin
                        if (ctle_write) begin
                            ctle <= ctle_value;
                            reach <= reach_value;
                            tcode <= tcode_value;
                            long_reach <= long_reach_value;
                            ctle_pending <= 1'b0;
                            cal_age <= '0;
                        end
                        if (elapsed >= SETTLE_CYCLES && word_valid) begin
                            state <= TRIM;
                            trim <= {8{5'd16}};
                            trim_step <= '0;
                            phase <= WAIT;
                            wait_count <= TRIM_WAIT;
                            words <= '0;
                            ones <= '0;
                        end else if (elapsed >= SETTLE_TIMEOUT) begin
                            state <= FAILED;
                            fail_code <= 8'h60;
                            cal <= 1'b0;
                        end
                    end

                    TRIM: begin
                        if (elapsed >= TRIM_TIMEOUT) begin
                            state <= FAILED;
                            fail_code <= 8'h60;
                            cal <= 1'b0;
                        end else if (phase == WAIT) begin
                            if (wait_count != '0) wait_count <= wait_count - 7'd1;
                            else if (cal_settled) phase <= MEASURE;
                        end else if (words != TRIM_WORDS) begin
                            if (word_valid) begin
                                words <= words + 7'd1;
                                for (int i = 0; i < 8; i++) ones[i] <= ones[i] + 10'(word_ones[i]);
                            end
                        end else begin
                            phase <= WAIT;
                            wait_count <= TRIM_WAIT;
                            words <= '0;
                            ones <= '0;
                            trim_step <= trim_step + 3'd1;
                            if (trim_step <= 3'd4) begin
                                trim <= trim_decided;
                                if (trim_step == 3'd4) search_code <= trim_decided;
                            end else if (trim_step == 3'd5) begin
                                first_count <= ones;
                                trim <= neighbour;
                            end else if (trim_bad != '0) begin
                                state <= FAILED;
                                fail_code <= 8'h10 + 8'(bad_index);
                                cal <= 1'b0;
                            end else begin
                                trim <= trim_chosen;
                                cal <= 1'b0;
                                wait_count <= RING_WAIT;
                                if (retrain) begin
                                    state <= ACQUIRE;
                                end else begin
                                    state <= BAND_SEARCH;
                                    band <= 3'd0;
                                    coarse_code <= 10'd512;
                                    best_error <= '1;
                                end
                            end
                        end
                    end

                    BAND_SEARCH: begin
                        if (elapsed >= BAND_TIMEOUT) begin
                            state <= FAILED;
                            fail_code <= 8'h20;
                        end else if (phase == WAIT) begin
                            if (wait_count != '0) begin
                                wait_count <= wait_count - 7'd1;
                            end else begin
                                count_start <= 1'b1;
                                count_long <= 1'b0;
                                phase <= RESULT;
                            end
                        end else if (count_valid && !count_start) begin
                            last_long <= 1'b0;
                            last_error <= count_error;
                            if (better) begin
                                best_band <= band;
                                best_error <= count_distance;
                                best_count <= count;
                            end
                            phase <= WAIT;
                            wait_count <= RING_WAIT;
                            if (band != 3'd7) begin
                                band <= band + 3'd1;
                            end else if ((better ? count_distance : best_error) > BAND_LIMIT) begin
                                state <= FAILED;
                                fail_code <= 8'h20;
                            end else begin
                                // The best band's count at code 512 decides the top bit
                                state <= FREQUENCY;
                                band <= better ? band : best_band;
                                coarse_code <= (band_count < SHORT_TARGET) ? 10'd768 : 10'd256;
                                frequency_bit <= 4'd8;
                                long_count <= 1'b0;
                            end
                        end
                    end

                    FREQUENCY: begin
                        if (elapsed >= FREQUENCY_TIMEOUT) begin
                            state <= FAILED;
                            fail_code <= 8'h30;
                        end else if (phase == WAIT) begin
                            if (wait_count != '0) begin
                                wait_count <= wait_count - 7'd1;
                            end else begin
                                count_start <= 1'b1;
                                count_long <= long_count;
                                phase <= RESULT;
                            end
                        end else if (phase == RESULT) begin
                            if (count_valid && !count_start) begin
                                last_long <= long_count;
                                phase <= WAIT;
                                wait_count <= RING_WAIT;
                                if (long_count) begin
                                    last_error <= saturate($signed({2'b00, count})
                                                           - $signed({2'b00, LONG_TARGET}));
                                    fast <= count > LONG_TARGET;
                                    remaining <= long_distance * 22'(LONG_PPM_Q4);
                                    steps <= '0;
                                    phase <= CORRECT;
                                end else begin
                                    last_error <= count_error;
                                    coarse_code <= code_decided;
                                    if (frequency_bit != 4'd0) begin
                                        frequency_bit <= frequency_bit - 4'd1;
                                    end else if (code_decided == 10'd0
                                                 || code_decided == 10'd1023) begin
                                        state <= FAILED;
                                        fail_code <= 8'h30;
                                    end else begin
                                        long_count <= 1'b1;
                                    end
                                end
                            end
                        end else begin
                            // Whole coarse LSBs of the long count's error, then one more if
                            // at least half an LSB is left
                            if (steps > CORRECTION_LIMIT) begin
                                state <= FAILED;
                                fail_code <= 8'h30;
                            end else if (lsb_q4 != '0 && remaining >= 22'(lsb_q4)) begin
                                remaining <= remaining - 22'(lsb_q4);
                                steps <= steps + 4'd1;
                            end else if (correction > CORRECTION_LIMIT || corrected == '0
                                         || corrected >= 12'd1023) begin
                                state <= FAILED;
                                fail_code <= 8'h30;
                            end else begin
                                state <= ACQUIRE;
                                coarse_code <= corrected[9:0];
                                phase <= WAIT;
                                wait_count <= RING_WAIT;
                            end
                        end
                    end

                    ACQUIRE: begin
                        if (elapsed >= LOCK_TIMEOUT) begin
                            state <= FAILED;
                            fail_code <= 8'h40;
                            coarse_enable <= 1'b0;
                        end else if (phase == WAIT) begin
                            // The coarse filter loads the code while we wait
                            if (wait_count != '0) begin
                                wait_count <= wait_count - 7'd1;
                            end else begin
                                coarse_load <= 1'b0;
                                coarse_enable <= 1'b1;
                                reference <= {coarse_code, 12'd0};
                                window <= '0;
                                phase <= MEASURE;
                            end
                        end else if (drifted) begin
                            reference <= coarse_integrator;
                            window <= '0;
                        end else if (window != LOCK_WINDOW - 9'd1) begin
                            window <= window + 9'd1;
                        end else begin
                            state <= manual ? TRACK : ADAPT;
                            lock_elapsed <= elapsed;
                            coarse_code <= rounded > 11'd1023 ? 10'd1023 : rounded[9:0];
                            coarse_load <= 1'b1;
                            coarse_enable <= 1'b0;
                            fine_enable <= 1'b1;
                            clean_words <= '0;
                        end
                    end

                    ADAPT: begin
                        coarse_load <= 1'b0;
                        ctle <= adapt_code[4] ? 4'd15 : adapt_code[3:0];
                        reach <= adapt_code[4];
                        tcode <= adapt_code[4] ? adapt_code[3:0] : 4'd0;
                        if (elapsed >= (long_reach ? LONG_ADAPT_TIMEOUT : ADAPT_TIMEOUT)) begin
                            state <= FAILED;
                            fail_code <= 8'h70;
                            fine_enable <= 1'b0;
                        end else if (adapt_done) begin
                            state <= TRACK;
                            timer <= lock_elapsed;
                        end
                    end

                    TRACK: begin
                        coarse_load <= 1'b0;
                        if (elapsed >= LOCK_TIMEOUT) begin
                            state <= FAILED;
                            fail_code <= 8'h40;
                            fine_enable <= 1'b0;
                        end else if (word_checked) begin
                            if (!word_clean) clean_words <= '0;
                            else if (clean_words == CLEAN_WORDS - 11'd1) state <= READY;
                            else clean_words <= clean_words + 11'd1;
                        end
                    end

                    READY: begin
                        coarse_load <= 1'b0;
                        if (ctle_pending) begin
                            state <= TRIM;
                            retrain <= 1'b1;
                            cal <= 1'b1;
                            ctle <= ctle_value;
                            reach <= reach_value;
                            tcode <= tcode_value;
                            long_reach <= long_reach_value;
                            ctle_pending <= 1'b0;
                            cal_age <= '0;
                            coarse_load <= 1'b1;
                            fine_enable <= 1'b0;
                            trim <= {8{5'd16}};
                            trim_step <= '0;
                            phase <= WAIT;
                            wait_count <= TRIM_WAIT;
                            words <= '0;
                            ones <= '0;
                        end
                    end

                    default: ;
                endcase

                // A carry loads the coarse filter with the next code while the fine filter
                // recentres at the same edge. At either end of the coarse code the fine
                // segment is left to its own range, and the limit is reported.
                if (carry_wait != '0) carry_wait <= carry_wait - 6'd1;
                if ((state == ADAPT || state == TRACK || (state == READY && !ctle_pending))
                    && (carry_up || carry_down)) begin
                    if (carry_up ? coarse_code != 10'd1023 : coarse_code != 10'd0) begin
                        coarse_code <= carry_up ? coarse_code + 10'd1 : coarse_code - 10'd1;
                        coarse_load <= 1'b1;
                        fine_recentre_down <= carry_up;
                        fine_recentre_up <= carry_down;
                        carry_wait <= CARRY_GAP;
                    end else begin
                        track_limit <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
