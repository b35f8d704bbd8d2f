`timescale 1ps/1ps

// Drives ctle_adapt with alternating data whose edge samples give each word a set vote, one
// below a split code and another from it up, and prints every code change and the end
module rtl_ctle_adapt_tb;

    logic               clk500 = 1'b0;
    logic               rst = 1'b0;
    logic               run = 1'b1;
    logic               walk = 1'b0;
    logic               long_reach;
    logic [4:0]         start_code;
    logic               word_valid = 1'b0;
    logic [31:0]        data_word = 32'hAAAAAAAA;
    logic [31:0]        edge_word = 32'hAAAAAAAA;
    logic [4:0]         code;
    logic               done;
    logic               adapted;
    logic               rail;
    logic [4:0]         steps;
    logic signed [15:0] last_total;

    int start;
    int split;
    int below;
    int above;
    int hold_first;
    int hold_last;
    int long_mode;
    int cycle = 0;
    int vote;
    logic [4:0] shown;

    ctle_adapt dut (.*);

    always #1000 clk500 = ~clk500;

    // A word of alternating data votes +1 on each pair whose edge sample equals the later
    // bit (0x55555555) and -1 where it equals the earlier one (0xAAAAAAAA), so k late
    // samples give 2k - 32
    function automatic logic [31:0] edges_for(input int word_vote);
        logic [31:0] late;
        late = (32'd1 << ((word_vote + 32) / 2)) - 32'd1;
        return (32'h55555555 & late) | (32'hAAAAAAAA & ~late);
    endfunction

    initial begin
        if (!$value$plusargs("start=%d", start) || !$value$plusargs("split=%d", split)
            || !$value$plusargs("below=%d", below) || !$value$plusargs("above=%d", above)
            || !$value$plusargs("hold_first=%d", hold_first) || !$value$plusargs("hold_last=%d", hold_last)
            || !$value$plusargs("long=%d", long_mode))
            $fatal(1, "usage: +start=CODE +split=CODE +below=VOTE +above=VOTE +hold_first=N +hold_last=M +long=0|1");
        start_code = 5'(start);
        long_reach = long_mode != 0;
        #1 rst = 1'b1;
        #100 rst = 1'b0;
        repeat (4) @(posedge clk500);
        #100 word_valid = 1'b1;
        walk = 1'b1;
        shown = code;
        $display("start %0d %0d", cycle, code);
        while (!done && cycle < 40000) begin
            @(posedge clk500);
            #100;
            vote = (code < 5'(split)) ? below : above;
            edge_word = edges_for(vote);
            run = !(cycle >= hold_first && cycle <= hold_last);
            if (code != shown) begin
                $display("step %0d %0d", cycle, code);
                shown = code;
            end
        end
        @(posedge clk500);
        #100 $display("done %0d %0d %0d %0d %0d %0d", cycle, code, steps, rail, adapted, last_total);
        $finish;
    end

    always @(posedge clk500) cycle <= cycle + 1;

endmodule
