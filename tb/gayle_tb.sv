`timescale 1fs/1fs

// Clocks and demux stand-in around gayle_logic for the cocotb slice model. Python wakes
// once a word on word_request, at the clk2g falling edge after clk500 rises, reads the
// logic's outputs and writes the ring period and the decisions of the word starting
// there. The clocks pick the period up 1 fs later, and the decisions leave on dout and
// eout from the third falling edge on, two ring periods or more after they were taken,
// framed so that the deserializer sees each model word as one word.
module gayle_tb;

    // from Python
    logic [31:0] ring_fs = '0;
    logic [31:0] lag_fs = '0;
    logic [31:0] ref_half_fs = '0;
    logic [31:0] data_next = '0;
    logic [31:0] edge_next = '0;
    logic        rst = 1'b1;
    logic        reg_write = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;

    // to Python
    logic        word_request = 1'b0;
    logic        stalled = 1'b0;

    logic        clk2g = 1'b0;
    logic        clk500 = 1'b0;
    logic        ref_clk = 1'b0;
    logic [7:0]  dout = '0;
    logic [7:0]  eout = '0;

    logic [15:0] reg_rdata;
    logic        cal;
    logic [3:0]  ctle;
    logic        reach;
    logic [3:0]  tcode;
    logic [2:0]  band;
    logic [9:0]  coarse;
    logic [30:0] fine;
    logic [39:0] trim;
    logic [31:0] data_word;
    logic        word_valid;
    logic        ready;
    logic        failed;
    logic [7:0]  fail_code;
    logic [3:0]  state;
    logic [15:0] error_count;

    gayle_logic logic_under_test (.*);

    // Packed view, so Python reads one handle a word
    logic [4:0]  fine_units;
    logic        fine_thermometer;
    logic        counting;
    logic [15:0] clk500_edges = '0;
    logic [15:0] group_edges = '0;
    logic [63:0] codes_view;
    logic [63:0] status_view;
    logic [31:0] edges_view;
    logic [31:0] adapt_view;
    logic [223:0] view;

    assign fine_units = 5'($countones(fine));
    assign fine_thermometer = (fine & (fine + 31'd1)) == '0;

    // The sequencer's own state and code, which the watchdog's forced outputs hide, and
    // whether the word on data_word goes into a trim count at the next clk500 edge
    assign counting = logic_under_test.sequencer.state == 4'd1
                      && logic_under_test.sequencer.phase == 2'd1
                      && logic_under_test.sequencer.words != 7'd64 && word_valid;
    assign codes_view = {1'b0, trim, fine_units, coarse, band, ctle, cal};
    assign status_view = {2'd0, logic_under_test.sequencer_fail_code,
                          logic_under_test.sequencer_state, counting,
                          reg_rdata, error_count, stalled, fine_thermometer, word_valid,
                          state, fail_code, failed, ready};
    assign edges_view = {group_edges, clk500_edges};
    assign adapt_view = {4'd0, tcode, reach, logic_under_test.adapt_total, logic_under_test.adapt_steps,
                         logic_under_test.adapt_rail, logic_under_test.adapted};
    assign view = {adapt_view, edges_view, data_word, status_view, codes_view};

    // clk500 rising edges, and their count when a word's first group reached dout
    always @(posedge clk500) clk500_edges <= clk500_edges + 16'd1;

    // clk2g, clk500 and the demux groups
    logic [31:0] ring = '0;
    logic [31:0] data_hold = '0;
    logic [31:0] edge_hold = '0;

    initial begin : clocks
        wait (ring_fs != 0);
        forever begin
            // Word start, clk2g falls in the first cycle of clk500
            dout = data_hold[23:16];
            eout = edge_hold[23:16];
            word_request = ~word_request;
            #1;
            if (ring_fs == 0) begin
                stalled = 1'b1;
                wait (ring_fs != 0);
                stalled = 1'b0;
                ring = ring_fs;
                #(ring);
            end else begin
                ring = ring_fs;
                #(ring - 1);
            end

            clk2g = 1'b1;
            #(ring);
            clk2g = 1'b0;
            dout = data_hold[31:24];
            eout = edge_hold[31:24];
            #(ring);

            clk2g = 1'b1;
            if (lag_fs != 0) #(lag_fs);
            clk500 = 1'b0;
            #(ring - lag_fs);
            clk2g = 1'b0;
            data_hold = data_next;
            edge_hold = edge_next;
            dout = data_hold[7:0];
            eout = edge_hold[7:0];
            group_edges = clk500_edges;
            #(ring);

            clk2g = 1'b1;
            #(ring);
            clk2g = 1'b0;
            dout = data_hold[15:8];
            eout = edge_hold[15:8];
            #(ring);

            clk2g = 1'b1;
            if (lag_fs != 0) #(lag_fs);
            clk500 = 1'b1;
            #(ring - lag_fs);
            clk2g = 1'b0;
        end
    end

    // Reference clock
    initial begin : reference
        wait (ref_half_fs != 0);
        forever begin
            #(ref_half_fs);
            ref_clk = ~ref_clk;
        end
    end

endmodule
