`timescale 1ps/1ps

// Counts clk2g over a gate of 256 or 1024 ref_clk cycles. A start toggles a request that the
// ref_clk domain synchronises and answers with the gate. The gate's rise and fall reach the
// clk2g domain through a synchroniser, and each takes a snapshot of a free-running counter
// while a toggle tells clk500 to take them. clk500 copies both snapshots and forms the count a
// cycle later. Only one count is in flight, so a start that comes during a count is queued and
// the older result dropped.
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
    logic        issue;
    logic        queue;
    logic        reissue;
    logic        take;

    logic [2:0]  request_sync;
    logic        request_seen;
    logic        gate;
    logic        gate_long;
    logic [9:0]  gate_count;

    logic [2:0]  gate_sync;
    logic [3:0][3:0] nibbles;
    logic [3:1]  carries;
    logic [18:0] first_snapshot;
    logic [18:0] last_snapshot;
    logic        result_toggle;

    logic [18:0] first_taken;
    logic [18:0] last_taken;
    logic        taken;

    // The free-running count is four nibbles, each adding its carry a cycle after the nibble
    // below wraps, because a 16-bit increment did not fit a clk2g cycle at the fastest ring.
    // A snapshot keeps the carries still owed, and its value is the nibbles plus those carries.
    function automatic logic [15:0] unfold(input logic [18:0] snapshot);
        return snapshot[15:0] + {3'd0, snapshot[18], 3'd0, snapshot[17], 3'd0, snapshot[16], 4'd0};
    endfunction

    // Requests and results, clk500 domain
    assign result_seen = result_sync[2] ^ result_sync[1];
    assign issue = start && (!busy || result_seen);
    assign queue = start && !issue;
    assign reissue = !start && result_seen && pending;
    assign take = !start && result_seen && !pending;

    always_ff @(posedge clk500 or posedge rst_500) begin
        if (rst_500) begin
            request <= 1'b0;
            busy <= 1'b0;
            pending <= 1'b0;
            result_sync <= '0;
            taken <= 1'b0;
            count_valid <= 1'b0;
        end else begin
            result_sync <= {result_sync[1:0], result_toggle};
            taken <= take;
            if (taken) count_valid <= 1'b1;
            if (start) count_valid <= 1'b0;

            if (issue || reissue) request <= ~request;
            if (issue) busy <= 1'b1;
            else if (take) busy <= 1'b0;
            if (queue) pending <= 1'b1;
            else if (issue || reissue) pending <= 1'b0;
        end
    end

    // The gate lengths, snapshots and count are read only after the toggle or flag that
    // marks them, so none of them has a reset
    always_ff @(posedge clk500) begin
        if (issue) request_long <= long_gate;
        else if (reissue) request_long <= pending_long;
        if (queue) pending_long <= long_gate;
        if (take) begin
            first_taken <= first_snapshot;
            last_taken <= last_snapshot;
        end
        if (taken) count <= unfold(last_taken) - unfold(first_taken);
    end

    // Gate, ref_clk domain. request_long is steady by the time the request toggle is seen.
    assign request_seen = request_sync[2] ^ request_sync[1];

    always_ff @(posedge ref_clk or posedge rst_ref) begin
        if (rst_ref) begin
            request_sync <= '0;
            gate <= 1'b0;
        end else begin
            request_sync <= {request_sync[1:0], request};
            if (!gate && request_seen) gate <= 1'b1;
            else if (gate && gate_count == (gate_long ? 10'd1023 : 10'd255)) gate <= 1'b0;
        end
    end

    always_ff @(posedge ref_clk) begin
        if (!gate) begin
            gate_long <= request_long;
            gate_count <= '0;
        end else begin
            gate_count <= gate_count + 10'd1;
        end
    end

    // Snapshots, clk2g domain
    always_ff @(posedge clk2g or posedge rst_2g) begin
        if (rst_2g) begin
            gate_sync <= '0;
            nibbles <= '0;
            carries <= '0;
            result_toggle <= 1'b0;
        end else begin
            gate_sync <= {gate_sync[1:0], gate};
            nibbles[0] <= nibbles[0] + 4'd1;
            carries[1] <= nibbles[0] == 4'hF;
            for (int i = 1; i < 4; i++) nibbles[i] <= nibbles[i] + 4'(carries[i]);
            for (int i = 2; i < 4; i++) carries[i] <= carries[i - 1] && nibbles[i - 1] == 4'hF;
            if (!gate_sync[1] && gate_sync[2]) result_toggle <= ~result_toggle;
        end
    end

    always_ff @(posedge clk2g) begin
        if (gate_sync[1] && !gate_sync[2]) first_snapshot <= {carries, nibbles};
        if (!gate_sync[1] && gate_sync[2]) last_snapshot <= {carries, nibbles};
    end

endmodule
