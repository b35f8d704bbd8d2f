`timescale 1ps/1ps

// Boost code walk from the edge samples. Each transition from d[n-1] to d[n] votes +1 when
// its edge sample equals d[n-2], that is when it comes late after a run or early after an
// isolated bit as on an under-equalised channel, and -1 otherwise. After a settling wait the
// votes of a fixed count of words are summed, and a sum beyond +-THRESHOLD steps the joint
// boost code up or down, over 0 to 15 or, in long reach, 0 to 31. The walk ends in the dead
// band, at a rail, or on a change of sign, where it keeps whichever of the last two codes
// gave the smaller sum.
module ctle_adapt (
    input  logic               clk500,
    input  logic               rst,
    input  logic               run,
    input  logic               walk,
    input  logic               long_reach,
    input  logic [4:0]         start_code,
    input  logic               word_valid,
    input  logic [31:0]        data_word,
    input  logic [31:0]        edge_word,
    output logic [4:0]         code,
    output logic               done,
    output logic               adapted,
    output logic               rail,
    output logic [4:0]         steps,
    output logic signed [15:0] last_total
);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        COUNT,
        DRAIN,
        DECIDE,
        RETURN,
        FINISHED
    } phase_t;

    // Settling and count at the locked 500 MHz: 256 cycles (512 ns) and 256 words (512 ns)
    localparam logic [8:0] SETTLE_CYCLES = 9'd256;
    localparam logic [8:0] COUNT_WORDS = 9'd256;
    localparam logic signed [15:0] THRESHOLD = 16'sd192;

    phase_t phase;
    logic [8:0]  counter;
    logic        last_data;
    logic        last_but_one;
    logic        last_edge;
    logic        last_valid;
    logic [31:0][1:0] shifted;
    logic        take;
    logic        take_octets;
    logic        take_word;
    logic [3:0][4:0] octet_sums;
    logic [3:0][4:0] octets;
    logic signed [6:0] word_vote;
    logic signed [15:0] total;
    logic signed [15:0] magnitude;
    logic signed [15:0] previous_magnitude;
    logic        above;
    logic        below;
    logic        stepped;
    logic        stepped_up;
    logic        reversed;
    logic        closer;
    logic [4:0]  top;

    // Each transition's vote plus one (0, 1 or 2); bit j of the edge word lies between data
    // bits j and j + 1
    always_comb begin
        logic earliest;
        logic earlier;
        logic later;
        logic sample;
        logic counted;
        for (int i = 0; i < 32; i++) begin
            earliest = (i == 0) ? last_but_one : (i == 1) ? last_data : data_word[i - 2];
            earlier = (i == 0) ? last_data : data_word[i - 1];
            sample = (i == 0) ? last_edge : edge_word[i - 1];
            later = data_word[i];
            counted = (i > 1 || last_valid) && earlier != later;
            shifted[i] = !counted ? 2'd1 : (sample == earliest) ? 2'd2 : 2'd0;
        end
    end

    assign take = run && word_valid && phase == COUNT && counter != COUNT_WORDS;

    // Vote pipeline: octet sums, then the word's sum, then the running total. The sums
    // carry no reset, because only words marked by take reach the total.
    always_comb begin
        for (int k = 0; k < 4; k++) begin
            octet_sums[k] = '0;
            for (int i = 0; i < 8; i++) octet_sums[k] = octet_sums[k] + 5'(shifted[8 * k + i]);
        end
    end

    always_ff @(posedge clk500) begin
        octets <= octet_sums;
        word_vote <= $signed(7'(octets[0]) + 7'(octets[1]) + 7'(octets[2]) + 7'(octets[3]) - 7'd32);
    end

    always_ff @(posedge clk500 or posedge rst) begin
        if (rst) begin
            last_data <= 1'b0;
            last_but_one <= 1'b0;
            last_edge <= 1'b0;
            last_valid <= 1'b0;
            take_octets <= 1'b0;
            take_word <= 1'b0;
        end else begin
            last_data <= data_word[31];
            last_but_one <= data_word[30];
            last_edge <= edge_word[31];
            last_valid <= word_valid;
            take_octets <= take;
            take_word <= take_octets;
        end
    end

    // Sign change and the smaller of the two sums, from registered magnitudes
    assign reversed = stepped && (stepped_up ? below : above);
    assign closer = magnitude <= previous_magnitude;
    assign done = phase == FINISHED;
    assign top = long_reach ? 5'd31 : 5'd15;

    always_ff @(posedge clk500 or posedge rst) begin
        if (rst) begin
            phase <= IDLE;
            counter <= '0;
            code <= 5'd8;
            rail <= 1'b0;
            adapted <= 1'b0;
            steps <= '0;
            total <= '0;
            last_total <= '0;
            magnitude <= '0;
            previous_magnitude <= '0;
            above <= 1'b0;
            below <= 1'b0;
            stepped <= 1'b0;
            stepped_up <= 1'b0;
        end else begin
            if (take_word) total <= total + 16'(word_vote);
            if (phase == FINISHED) adapted <= 1'b1;

            // Out of a walk the code follows the start code, so a walk starts without a step
            if (!walk) begin
                phase <= IDLE;
                code <= start_code;
            end else if (run) begin
                case (phase)

                    IDLE: begin
                        phase <= SETTLE;
                        counter <= '0;
                        rail <= 1'b0;
                        adapted <= 1'b0;
                        steps <= '0;
                        stepped <= 1'b0;
                    end

                    SETTLE: begin
                        if (counter == SETTLE_CYCLES - 9'd1) begin
                            phase <= COUNT;
                            counter <= '0;
                            total <= '0;
                        end else begin
                            counter <= counter + 9'd1;
                        end
                    end

                    COUNT: begin
                        if (take) counter <= counter + 9'd1;
                        else if (counter == COUNT_WORDS) phase <= DRAIN;
                    end

                    DRAIN: begin
                        if (!take_octets && !take_word) begin
                            phase <= DECIDE;
                            last_total <= total;
                            magnitude <= total < 0 ? -total : total;
                            above <= total > THRESHOLD;
                            below <= total < -THRESHOLD;
                        end
                    end

                    DECIDE: begin
                        counter <= '0;
                        if (!above && !below) begin
                            phase <= FINISHED;
                        end else if (reversed) begin
                            // Back to the previous code when that gave the smaller sum
                            if (closer) begin
                                phase <= FINISHED;
                            end else begin
                                phase <= RETURN;
                                // A full 31-step walk and its step back make 32 steps, so the
                                // count stops at 31
                                code <= stepped_up ? code - 5'd1 : code + 5'd1;
                                steps <= steps + 5'(steps != '1);
                            end
                        end else if ((above && code >= top) || (below && code == 5'd0)) begin
                            phase <= FINISHED;
                            rail <= 1'b1;
                        end else begin
                            phase <= SETTLE;
                            code <= above ? code + 5'd1 : code - 5'd1;
                            steps <= steps + 5'd1;
                            stepped <= 1'b1;
                            stepped_up <= above;
                            previous_magnitude <= magnitude;
                        end
                    end

                    RETURN: begin
                        if (counter == SETTLE_CYCLES - 9'd1) begin
                            phase <= FINISHED;
                        end else begin
                            counter <= counter + 9'd1;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
