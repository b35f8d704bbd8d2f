`timescale 1ps/1ps

// Drives loop_filter with a vote file and prints the code after every clk500 edge
module rtl_loop_filter_tb #(
    parameter int CODE_BITS = 10,
    parameter int PROPORTIONAL = 3,
    parameter int RECENTRE = 0
);

    logic                        clk500 = 1'b0;
    logic                        rst = 1'b0;
    logic                        load = 1'b0;
    logic                        enable = 1'b0;
    logic [CODE_BITS-1:0]        init_code;
    logic signed [6:0]           vote = '0;
    logic [3:0]                  integral_shift;
    logic                        recentre_up = 1'b0;
    logic                        recentre_down = 1'b0;
    logic [CODE_BITS-1:0]        code;
    logic [CODE_BITS+11:0]       integrator;
    string                       path;
    int                          file;
    int                          value;
    int                          init;
    int                          shift;
    int                          hold_first;
    int                          hold_last;
    int                          index;
    int                          recentre_at;
    int                          recentre_direction;

    loop_filter #(.CODE_BITS(CODE_BITS), .PROPORTIONAL(PROPORTIONAL), .RECENTRE(RECENTRE)) dut (.*);

    always #1000 clk500 = ~clk500;

    initial begin
        if (!$value$plusargs("votes=%s", path) || !$value$plusargs("init=%d", init)
            || !$value$plusargs("shift=%d", shift) || !$value$plusargs("hold_first=%d", hold_first)
            || !$value$plusargs("hold_last=%d", hold_last))
            $fatal(1, "usage: +votes=FILE +init=CODE +shift=N +hold_first=I +hold_last=J");
        // Optional recentre pulses, +1 up or -1 down, on every edge from index recentre_at
        // whose offset from it is a multiple of 50
        if (!$value$plusargs("recentre_at=%d", recentre_at)) recentre_at = -1;
        if (!$value$plusargs("recentre_direction=%d", recentre_direction)) recentre_direction = 0;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        init_code = CODE_BITS'(init);
        integral_shift = 4'(shift);

        // Reset to mid scale, then one load
        #1 rst = 1'b1;
        #10 $display("reset %0d", code);
        #100 rst = 1'b0;
        load = 1'b1;
        @(posedge clk500);
        #100 load = 1'b0;
        $display("load %0d", code);

        index = 0;
        while ($fscanf(file, "%d", value) == 1) begin
            vote = 7'(value);
            enable = index < hold_first || index > hold_last;
            recentre_up = recentre_at >= 0 && index >= recentre_at
                          && (index - recentre_at) % 50 == 0 && recentre_direction > 0;
            recentre_down = recentre_at >= 0 && index >= recentre_at
                            && (index - recentre_at) % 50 == 0 && recentre_direction < 0;
            @(posedge clk500);
            #100 $display("code %0d", code);
            index++;
        end
        $fclose(file);
        $finish;
    end

endmodule
