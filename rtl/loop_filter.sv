`timescale 1ps/1ps

// Proportional-plus-integral filter from the vote sum to one DAC code. The logic uses one for
// each gear: the acquisition gear on the coarse code and the tracking gear on the fine code.
// The proportional path steps the code by PROPORTIONAL with the sign of this word's vote, and
// the integrator adds the previous word's vote sum times 2^-integral_shift of a code LSB. A
// first-order sigma-delta turns the integrator's fraction into a carry on the code. Load sets
// the integrator and the code to init_code, and while enable is low both hold. A recentre
// pulse moves the integrator and the code together by RECENTRE codes, up or down, so a
// coarse step that the sequencer makes at the same edge leaves the ring's frequency alone.
module loop_filter #(
    parameter int CODE_BITS = 10,
    parameter int FRACTION_BITS = 12,
    parameter int PROPORTIONAL = 1,
    parameter int RECENTRE = 0
) (
    input  logic                               clk500,
    input  logic                               rst,
    input  logic                               load,
    input  logic                               enable,
    input  logic [CODE_BITS-1:0]               init_code,
    input  logic signed [6:0]                  vote,
    input  logic [3:0]                         integral_shift,
    input  logic                               recentre_up,
    input  logic                               recentre_down,
    output logic [CODE_BITS-1:0]               code,
    output logic [CODE_BITS+FRACTION_BITS-1:0] integrator
);

    localparam int WIDTH = CODE_BITS + FRACTION_BITS;
    localparam logic [CODE_BITS-1:0] MID = {1'b1, {(CODE_BITS - 1){1'b0}}};
    localparam logic signed [WIDTH+1:0] TOP = (WIDTH + 2)'((64'd1 << WIDTH) - 64'd1);
    localparam logic signed [CODE_BITS+2:0] CODE_TOP =
        (CODE_BITS + 3)'((64'd1 << CODE_BITS) - 64'd1);
    localparam logic signed [CODE_BITS+2:0] STEP = (CODE_BITS + 3)'(PROPORTIONAL);
    localparam logic signed [CODE_BITS+2:0] MOVE = (CODE_BITS + 3)'(RECENTRE);

    logic signed [6:0]           vote_held;
    logic [CODE_BITS-1:0]        whole;
    logic [FRACTION_BITS-1:0]    fraction;
    logic [FRACTION_BITS-1:0]    modulator;
    logic [FRACTION_BITS:0]      modulator_sum;
    logic                        carry;
    logic [3:0]                  shift;
    logic signed [WIDTH+1:0]     step;
    logic signed [WIDTH+1:0]     integrator_sum;
    logic signed [CODE_BITS+2:0] base;
    logic signed [CODE_BITS+2:0] move;

    // Kept as nets, so synthesis leaves the vote only a three-way pick before the code
    // register instead of folding it into the clamps
    (* keep *) logic [CODE_BITS-1:0] code_up;
    (* keep *) logic [CODE_BITS-1:0] code_held;
    (* keep *) logic [CODE_BITS-1:0] code_down;
    (* keep *) logic                 late;
    (* keep *) logic                 early;

    function automatic logic [CODE_BITS-1:0] clamp(input logic signed [CODE_BITS+2:0] value);
        if (value < 0) return '0;
        else if (value > CODE_TOP) return CODE_TOP[CODE_BITS-1:0];
        else return value[CODE_BITS-1:0];
    endfunction

    // Integral step, the shift limited to the fraction
    assign shift = (integral_shift > 4'(FRACTION_BITS)) ? 4'(FRACTION_BITS) : integral_shift;
    assign step = (WIDTH + 2)'(vote_held) <<< (4'(FRACTION_BITS) - shift);

    // Integrator and sigma-delta
    assign whole = integrator[WIDTH-1:FRACTION_BITS];
    assign fraction = integrator[FRACTION_BITS-1:0];
    assign move = (recentre_up && enable) ? MOVE : (recentre_down && enable) ? -MOVE : '0;
    assign integrator_sum = $signed({2'b00, integrator}) + step
                            + ((WIDTH + 2)'(move) <<< FRACTION_BITS);
    assign modulator_sum = {1'b0, modulator} + {1'b0, fraction};
    assign carry = modulator_sum[FRACTION_BITS];

    // The next code for each sign of this word's vote comes from registers only, so the vote
    // just picks one. Its sum is a tree over the whole word, the longest path on clk500.
    assign base = $signed({3'b000, whole}) + $signed({{(CODE_BITS + 2){1'b0}}, carry}) + move;
    assign code_up = load ? init_code : enable ? clamp(base + STEP) : code;
    assign code_held = load ? init_code : enable ? clamp(base) : code;
    assign code_down = load ? init_code : enable ? clamp(base - STEP) : code;
    assign late = vote > 0;
    assign early = vote < 0;

    // No reset on the held vote, because the vote stays zero until the first valid word
    always_ff @(posedge clk500) vote_held <= vote;

    always_ff @(posedge clk500 or posedge rst) begin
        if (rst) begin
            integrator <= {MID, {FRACTION_BITS{1'b0}}};
            modulator <= '0;
            code <= MID;
        end else begin
            code <= late ? code_up : early ? code_down : code_held;
            if (load) begin
                integrator <= {init_code, {FRACTION_BITS{1'b0}}};
                modulator <= '0;
            end else if (enable) begin
                if (integrator_sum < 0) integrator <= '0;
                else if (integrator_sum > TOP) integrator <= TOP[WIDTH-1:0];
                else integrator <= integrator_sum[WIDTH-1:0];
                modulator <= modulator_sum[FRACTION_BITS-1:0];
            end
        end
    end

endmodule
