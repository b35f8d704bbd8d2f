`timescale 1ps/1ps

// Frames the demux's 8-bit groups at 2 GHz into 32-bit data and edge words at 500 MHz.
// A holding register takes the newest group and the three before it two clk2g cycles before
// clk500 rises, so the framing does not depend on how far clk500 lags clk2g. We find that
// edge by sampling clk500 on the falling edge of clk2g, half a cycle away from its transitions.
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
    logic [1:0]  groups;
    logic [23:0] data_shift;
    logic [23:0] edge_shift;
    logic [31:0] data_hold;
    logic [31:0] edge_hold;
    logic        hold_valid;

    // Frame position from clk500. The rise is found on the falling edge of clk2g too, so only
    // a register crosses the half cycle to the rising edge. These two registers have no reset,
    // because the kit's flops with reset are too slow for that half cycle at the fastest ring.
    // clk2g runs through reset, so both hold known values before it is released.
    always_ff @(negedge clk2g or posedge rst_2g) begin
        if (rst_2g) clk500_sample <= 1'b0;
        else clk500_sample <= clk500;
    end

    always_ff @(negedge clk2g) clk500_rise <= clk500 & ~clk500_sample;

    // The rise is seen one clk2g cycle after clk500 rises, so loading on the next edge
    // puts the load two cycles before the following clk500 rise.
    always_ff @(posedge clk2g) load <= clk500_rise;

    // Collect groups, oldest at the bottom
    always_ff @(posedge clk2g or posedge rst_2g) begin
        if (rst_2g) groups <= '0;
        else if (groups != 2'd3) groups <= groups + 2'd1;
    end

    // The data registers have no reset, which keeps them plain flops. Only the valid flags
    // need one, because a word is marked valid only once three groups have shifted in since
    // reset, and the clocks run through reset, so every output is known before release.
    always_ff @(posedge clk2g) begin
        data_shift <= {dout, data_shift[23:8]};
        edge_shift <= {eout, edge_shift[23:8]};
    end

    // Holding register
    always_ff @(posedge clk2g) begin
        if (load) begin
            data_hold <= {dout, data_shift};
            edge_hold <= {eout, edge_shift};
        end
    end

    always_ff @(posedge clk2g or posedge rst_2g) begin
        if (rst_2g) hold_valid <= 1'b0;
        else if (load) hold_valid <= groups == 2'd3;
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
