`timescale 1ps/1ps

// Counts clk2g over a gate of 256 or 1024 ref_clk cycles. A start toggles a request that the
// ref_clk domain synchronises and answers with the gate. The gate's rise and fall reach the
// clk2g domain through a synchroniser, and each takes a snapshot of a free-running counter.
// The difference is held in a register while a toggle tells clk500 to take it. Only one count
// is in flight, so a start that comes during a count is queued and the older result dropped.
module freq_counter (
    input  logic        clk2g,
    input  logic        clk500,
    input  logic        ref_clk,
    input  logic        rst_2g,
    input  logic        rst_500,
    input  logic        rst_ref,
    input  logic        start,
    input  logic        long_gate,
    output logic [15:0] count,
    output logic        count_valid
);

    logic        request;
    logic        request_long;
    logic        busy;
    logic        pending;
    logic        pending_long;
    logic [2:0]  result_sync;
    logic        result_seen;

    logic [2:0]  request_sync;
    logic        request_seen;
    logic        gate;
    logic        gate_long;
    logic [9:0]  gate_count;

    logic [2:0]  gate_sync;
    logic [15:0] free_count;
    logic [15:0] first_count;
    logic [15:0] result;
    logic        result_toggle;

    // Requests and results, clk500 domain
    assign result_seen = result_sync[2] ^ result_sync[1];

    always_ff @(posedge clk500 or posedge rst_500) begin
        if (rst_500) begin
            request <= 1'b0;
            request_long <= 1'b0;
            busy <= 1'b0;
            pending <= 1'b0;
            pending_long <= 1'b0;
            result_sync <= '0;
            count <= '0;
            count_valid <= 1'b0;
        end else begin
            result_sync <= {result_sync[1:0], result_toggle};
            if (start) count_valid <= 1'b0;

            if (start && (!busy || result_seen)) begin
                request <= ~request;
                request_long <= long_gate;
                busy <= 1'b1;
                pending <= 1'b0;
            end else if (start) begin
                pending <= 1'b1;
                pending_long <= long_gate;
            end else if (result_seen && pending) begin
                request <= ~request;
                request_long <= pending_long;
                pending <= 1'b0;
            end else if (result_seen) begin
                count <= result;
                count_valid <= 1'b1;
                busy <= 1'b0;
            end
        end
    end

    // Gate, ref_clk domain. request_long is steady by the time the request toggle is seen.
    assign request_seen = request_sync[2] ^ request_sync[1];

    always_ff @(posedge ref_clk or posedge rst_ref) begin
        if (rst_ref) begin
            request_sync <= '0;
            gate <= 1'b0;
            gate_long <= 1'b0;
            gate_count <= '0;
        end else begin
            request_sync <= {request_sync[1:0], request};
            if (!gate) begin
                if (request_seen) begin
                    gate <= 1'b1;
                    gate_long <= request_long;
                    gate_count <= '0;
                end
            end else begin
                gate_count <= gate_count + 10'd1;
                if (gate_count == (gate_long ? 10'd1023 : 10'd255)) gate <= 1'b0;
            end
        end
    end

    // Snapshots, clk2g domain
    always_ff @(posedge clk2g or posedge rst_2g) begin
        if (rst_2g) begin
            gate_sync <= '0;
            free_count <= '0;
            first_count <= '0;
            result <= '0;
            result_toggle <= 1'b0;
        end else begin
            gate_sync <= {gate_sync[1:0], gate};
            free_count <= free_count + 16'd1;
            if (gate_sync[1] && !gate_sync[2]) first_count <= free_count;
            if (!gate_sync[1] && gate_sync[2]) begin
                result <= free_count - first_count;
                result_toggle <= ~result_toggle;
            end
        end
    end

endmodule
