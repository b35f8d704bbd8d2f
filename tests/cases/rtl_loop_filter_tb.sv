`timescale 1ps/1ps

// Drives loop_filter with a vote file and prints the code after every clk500 edge
module rtl_loop_filter_tb;

    logic              clk500 = 1'b0;
    logic              rst = 1'b1;
    logic              tracking;
    logic signed [6:0] vote = '0;
    logic [9:0]        init_code;
    logic [9:0]        dac_code;
    string             path;
    int                file;
    int                value;

    loop_filter dut (.*);

    always #1000 clk500 = ~clk500;

    initial begin
        if (!$value$plusargs("votes=%s", path) || !$value$plusargs("init=%d", init_code)
            || !$value$plusargs("tracking=%d", tracking))
            $fatal(1, "usage: +votes=FILE +init=CODE +tracking=0|1");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);

        #10 $display("reset %0d", dac_code);
        repeat (3) @(posedge clk500);
        #100 rst = 1'b0;
        $display("reset %0d", dac_code);

        while ($fscanf(file, "%d", value) == 1) begin
            vote = 7'(value);
            @(posedge clk500);
            #100 $display("code %0d", dac_code);
        end
        $fclose(file);
        $finish;
    end

endmodule
