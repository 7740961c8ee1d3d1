// -----------------------------------------------------------------------------
// lock_detector.sv    Lock, loss of lock and reference loss
// -----------------------------------------------------------------------------

module lock_detector (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [2:0] edges,
    input  logic [1:0] signs,
    input  logic       ref_lost,
    input  logic       ref_loss_ack,
    input  logic       status_clear,
    output logic       lock,
    output logic       loss_of_lock,
    output logic       ref_loss_event,
    output logic       ref_lost_sticky
);

    localparam int QUALIFY_CLOCKS = 128;    // 256 reference cycles
    localparam int WINDOW_CLOCKS  = 128;
    localparam int WINDOW_EDGES   = 256;
    localparam int SIGN_GAP_MAX   = 32;     // reference cycles

    // -------------------------------------------------------------------------
    // Sign activity
    // -------------------------------------------------------------------------

    // signs[0] is the earlier comparison of the pair
    logic       sign_last;
    logic [6:0] sign_gap;
    logic [6:0] sign_gap_next;

    logic sign_now;
    logic sign_before;

    assign sign_now      = signs[1];
    assign sign_before   = signs[0];
    assign sign_gap_next = sign_now != sign_before  ? 7'd0
                         : sign_before != sign_last ? 7'd1
                         : sign_gap >= 7'd126       ? sign_gap
                         :                            sign_gap + 7'd2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sign_last <= 1'b0;
            sign_gap  <= '0;
        end else begin
            sign_last <= signs[1];
            sign_gap  <= sign_gap_next;
        end
    end

    // -------------------------------------------------------------------------
    // Qualification and window count
    // -------------------------------------------------------------------------

    logic       locked;
    logic [7:0] qualify_count;
    logic [7:0] window_clocks;
    logic [9:0] window_edges;
    logic [9:0] window_total;

    assign window_total = window_edges + 10'(edges);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked        <= 1'b0;
            qualify_count <= '0;
            window_clocks <= '0;
            window_edges  <= '0;
            loss_of_lock  <= 1'b0;
        end else begin
            loss_of_lock <= 1'b0;
            if (!enable) begin
                locked        <= 1'b0;
                qualify_count <= '0;
                window_clocks <= '0;
                window_edges  <= '0;
            end else if (!locked) begin
                if (edges != 3'd2 || sign_gap_next > 7'(SIGN_GAP_MAX))
                    qualify_count <= '0;
                else if (qualify_count == 8'(QUALIFY_CLOCKS - 1))
                    locked <= 1'b1;
                else
                    qualify_count <= qualify_count + 8'd1;
                window_clocks <= '0;
                window_edges  <= '0;
            end else if (window_clocks == 8'(WINDOW_CLOCKS - 1)) begin
                window_clocks <= '0;
                window_edges  <= '0;
                if (window_total != 10'(WINDOW_EDGES)) begin
                    locked        <= 1'b0;
                    qualify_count <= '0;
                    loss_of_lock  <= 1'b1;
                end
            end else begin
                window_clocks <= window_clocks + 8'd1;
                window_edges  <= window_total;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Reference loss
    // -------------------------------------------------------------------------

    // The logic clock stops with the reference, so ref_lost clocks its own
    // flags and clears the lock output without a clock.
    logic ref_event;
    logic event_clear_n;
    logic sticky_clear_n;
    logic [1:0] event_sync;

    assign event_clear_n  = rst_n & ~ref_loss_ack;
    assign sticky_clear_n = rst_n & ~status_clear;

    always_ff @(posedge ref_lost or negedge event_clear_n) begin
        if (!event_clear_n) ref_event <= 1'b0;
        else                ref_event <= 1'b1;
    end

    always_ff @(posedge ref_lost or negedge sticky_clear_n) begin
        if (!sticky_clear_n) ref_lost_sticky <= 1'b0;
        else                 ref_lost_sticky <= 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) event_sync <= 2'b00;
        else        event_sync <= {event_sync[0], ref_event};
    end

    assign ref_loss_event = event_sync[1];
    assign lock           = locked & ~ref_lost & ~ref_event;

endmodule
