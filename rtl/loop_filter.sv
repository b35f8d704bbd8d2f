`timescale 1ps/1ps

// Proportional-plus-integral filter from the vote sum to the ring's 10-bit DAC code.
// The proportional path steps the code with the sign of the vote, and the integrator adds the
// vote sum with a gain below one LSB. A first-order sigma-delta turns the integrator's fraction
// into a carry on the code. While rst is asserted the integrator loads init_code and the
// output is init_code directly.
module loop_filter #(
    // Proportional steps are in code LSB, and the integrator adds 2^-SHIFT LSB per vote
    parameter int FRACTION_BITS = 12,
    parameter int ACQUIRE_PROPORTIONAL = 8,
    parameter int ACQUIRE_INTEGRAL_SHIFT = 6,
    parameter int TRACK_PROPORTIONAL = 1,
    parameter int TRACK_INTEGRAL_SHIFT = 8
) (
    input  logic              clk500,
    input  logic              rst,
    input  logic              tracking,
    input  logic signed [6:0] vote,
    input  logic [9:0]        init_code,
    output logic [9:0]        dac_code
);

    localparam int WIDTH = 10 + FRACTION_BITS;
    localparam logic signed [WIDTH+1:0] TOP = (1 <<< WIDTH) - 1;

    logic [WIDTH-1:0]         integrator;
    logic [FRACTION_BITS-1:0] modulator;
    logic [9:0]               code;

    logic [9:0]               whole;
    logic [FRACTION_BITS-1:0] fraction;
    logic                     carry;
    logic signed [WIDTH+1:0]  step;
    logic signed [WIDTH+1:0]  integrator_sum;
    logic [FRACTION_BITS:0]   modulator_sum;
    logic signed [4:0]        proportional;
    logic signed [12:0]       code_sum;

    // Gear
    always_comb begin
        if (tracking) begin
            step = (WIDTH + 2)'(vote) <<< (FRACTION_BITS - TRACK_INTEGRAL_SHIFT);
            proportional = 5'(TRACK_PROPORTIONAL);
        end else begin
            step = (WIDTH + 2)'(vote) <<< (FRACTION_BITS - ACQUIRE_INTEGRAL_SHIFT);
            proportional = 5'(ACQUIRE_PROPORTIONAL);
        end
        if (vote < 0) proportional = -proportional;
        else if (vote == 0) proportional = '0;
    end

    // Integrator, sigma-delta and code
    assign whole = integrator[WIDTH-1:FRACTION_BITS];
    assign fraction = integrator[FRACTION_BITS-1:0];
    assign integrator_sum = $signed({2'b00, integrator}) + step;
    assign modulator_sum = {1'b0, modulator} + {1'b0, fraction};
    assign carry = modulator_sum[FRACTION_BITS];
    assign code_sum = $signed({3'b000, whole}) + $signed({12'b0, carry}) + 13'(proportional);

    // The integrator has no asynchronous reset because it loads a variable code. It loads
    // on every clock while rst is asserted, and the output mux covers the time before that.
    always_ff @(posedge clk500) begin
        if (rst) begin
            integrator <= {init_code, {FRACTION_BITS{1'b0}}};
            modulator <= '0;
            code <= init_code;
        end else begin
            if (integrator_sum < 0) integrator <= '0;
            else if (integrator_sum > TOP) integrator <= TOP[WIDTH-1:0];
            else integrator <= integrator_sum[WIDTH-1:0];

            modulator <= modulator_sum[FRACTION_BITS-1:0];

            if (code_sum < 0) code <= '0;
            else if (code_sum > 13'sd1023) code <= 10'd1023;
            else code <= code_sum[9:0];
        end
    end

    assign dac_code = rst ? init_code : code;

endmodule
