`timescale 1ps/1ps

// Frames the demux's 8-bit groups at 2 GHz into 32-bit data and edge words at 500 MHz.
// The groups shift through a four-group register, and a holding register takes its content
// one clk2g cycle before clk500 rises, so the framing does not depend on how far clk500 lags
// clk2g. We find that edge by sampling clk500 on the falling edge of clk2g, half a cycle away
// from its transitions.
module deserializer (
    input  logic        clk2g,
    input  logic        clk500,
    input  logic        rst_2g,
    input  logic        rst_500,
    input  logic [7:0]  dout,
    input  logic [7:0]  eout,
    output logic [31:0] data_word,
    output logic [31:0] edge_word,
    output logic        word_valid
);

    logic        clk500_sample;
    logic        clk500_rise;
    logic        load;
    logic        load_late;
    logic [2:0]  groups;
    logic [31:0] data_shift;
    logic [31:0] edge_shift;
    logic [31:0] data_hold;
    logic [31:0] edge_hold;
    logic        hold_valid;

    // Frame position from clk500. The rise is found on the falling edge of clk2g too, so only
    // a register crosses the half cycle to the rising edge. The kit's flops with reset are too
    // slow for that half cycle at the fastest ring, so these registers have no reset. clk2g
    // runs through reset, so they hold known values before it is released, and the sample
    // runs free so that the load keeps its place in reset too.
    always_ff @(negedge clk2g) begin
        clk500_sample <= clk500;
        clk500_rise <= clk500 & ~clk500_sample;
    end

    // The rise is seen one clk2g cycle after clk500 rises, so the second edge after it puts
    // the load one cycle before the following clk500 rise.
    always_ff @(posedge clk2g) begin
        load <= clk500_rise;
        load_late <= load;
    end

    // Collect groups, oldest at the bottom
    always_ff @(posedge clk2g or posedge rst_2g) begin
        if (rst_2g) groups <= '0;
        else if (groups != 3'd4) groups <= groups + 3'd1;
    end

    // The data registers have no reset, which keeps them plain flops. Only the valid flags
    // need one, because a word is marked valid only once four groups have shifted in since
    // reset, and the clocks run through reset, so every output is known before release.
    // dout and eout go to the shift register alone. Hold repair delays those inputs, and a
    // second load on them through the holding register's enable left no room for setup.
    always_ff @(posedge clk2g) begin
        data_shift <= {dout, data_shift[31:8]};
        edge_shift <= {eout, edge_shift[31:8]};
    end

    // Holding register
    always_ff @(posedge clk2g) begin
        if (load_late) begin
            data_hold <= data_shift;
            edge_hold <= edge_shift;
        end
    end

    always_ff @(posedge clk2g or posedge rst_2g) begin
        if (rst_2g) hold_valid <= 1'b0;
        else if (load_late) hold_valid <= groups == 3'd4;
    end

    // Word register
    always_ff @(posedge clk500) begin
        data_word <= data_hold;
        edge_word <= edge_hold;
    end

    always_ff @(posedge clk500 or posedge rst_500) begin
        if (rst_500) word_valid <= 1'b0;
        else word_valid <= hold_valid;
    end

endmodule
