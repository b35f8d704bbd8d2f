`timescale 1ps/1ps

// Self-synchronising PRBS7 checker (x^7 + x^6 + 1). Each bit is predicted from the bits
// received six and seven places before it, across the word boundary, and a word of all zeros
// or all ones counts as one more error, because a dead input predicts itself without error.
// The saturating error counter adds the word's errors while count_enable is high.
module prbs_checker (
    input  logic        clk500,
    input  logic        rst,
    input  logic        valid,
    input  logic [31:0] data,
    input  logic        count_enable,
    input  logic        clear,
    output logic        checked,
    output logic        clean,
    output logic [15:0] error_count
);

    logic [6:0]  history;
    logic        history_valid;
    logic [38:0] bits;
    logic [31:0] errors;
    logic        dead;
    logic [5:0]  error_sum;
    logic [16:0] count_sum;

    // Ones in a word as a tree of adders five deep, short enough for one clk500 cycle
    function automatic logic [5:0] ones(input logic [31:0] word);
        logic [15:0][1:0] pairs;
        logic [7:0][2:0]  quads;
        logic [3:0][3:0]  octets;
        logic [1:0][4:0]  halves;
        for (int i = 0; i < 16; i++) pairs[i] = {1'b0, word[2 * i]} + {1'b0, word[2 * i + 1]};
        for (int i = 0; i < 8; i++) quads[i] = {1'b0, pairs[2 * i]} + {1'b0, pairs[2 * i + 1]};
        for (int i = 0; i < 4; i++) octets[i] = {1'b0, quads[2 * i]} + {1'b0, quads[2 * i + 1]};
        for (int i = 0; i < 2; i++) halves[i] = {1'b0, octets[2 * i]} + {1'b0, octets[2 * i + 1]};
        return {1'b0, halves[0]} + {1'b0, halves[1]};
    endfunction

    // Prediction errors
    assign bits = {data, history};
    assign dead = data == '0 || data == '1;

    always_comb begin
        for (int i = 0; i < 32; i++)
            errors[i] = (history_valid || i >= 7) && (bits[i + 7] ^ bits[i + 1] ^ bits[i]);
    end

    assign error_sum = ones(errors);

    assign count_sum = {1'b0, error_count} + 17'(error_sum) + 17'(dead);

    // clean has no reset because it follows valid, which is low through reset while clk500
    // runs. checked and the history keep theirs, so that synthesis can merge them with the
    // flops of bbpd and ctle_adapt that register the same bits with a reset.
    always_ff @(posedge clk500) clean <= valid && errors == '0 && !dead;

    always_ff @(posedge clk500 or posedge rst) begin
        if (rst) begin
            history <= '0;
            history_valid <= 1'b0;
            checked <= 1'b0;
            error_count <= '0;
        end else begin
            history <= data[31:25];
            history_valid <= valid;
            checked <= valid;
            if (clear) error_count <= '0;
            else if (valid && count_enable)
                error_count <= count_sum[16] ? 16'hFFFF : count_sum[15:0];
        end
    end

endmodule
