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

    // Lock asks for a sign that crosses over within the qualifying window,
    // not for a change every few cycles: in a near-integer channel the
    // residue ramp holds the sign on one side for up to 144 cycles while
    // the loop is locked within 2 ps.
    localparam int BALANCE_LOW    = 32;     // ones among 256 signs
    localparam int BALANCE_HIGH   = 224;

    // -------------------------------------------------------------------------
    // Qualification and window count
    // -------------------------------------------------------------------------

    logic       locked;
    logic [7:0] qualify_count;
    logic [8:0] ones;
    logic [8:0] ones_total;
    logic [7:0] window_clocks;
    logic [9:0] window_edges;
    logic [9:0] window_total;
    logic       balanced;

    assign ones_total   = ones + 9'(signs[1]) + 9'(signs[0]);
    assign balanced     = ones_total >= 9'(BALANCE_LOW) && ones_total <= 9'(BALANCE_HIGH);
    assign window_total = window_edges + 10'(edges);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked        <= 1'b0;
            qualify_count <= '0;
            ones          <= '0;
            window_clocks <= '0;
            window_edges  <= '0;
            loss_of_lock  <= 1'b0;
        end else begin
            loss_of_lock <= 1'b0;
            if (!enable) begin
                locked        <= 1'b0;
                qualify_count <= '0;
                ones          <= '0;
                window_clocks <= '0;
                window_edges  <= '0;
            end else if (!locked) begin
                if (edges != 3'd2) begin
                    qualify_count <= '0;
                    ones          <= '0;
                end else if (qualify_count == 8'(QUALIFY_CLOCKS - 1)) begin
                    locked        <= balanced;
                    qualify_count <= '0;
                    ones          <= '0;
                end else begin
                    qualify_count <= qualify_count + 8'd1;
                    ones          <= ones_total;
                end
                window_clocks <= '0;
                window_edges  <= '0;
            end else if (window_clocks == 8'(WINDOW_CLOCKS - 1)) begin
                window_clocks <= '0;
                window_edges  <= '0;
                if (window_total != 10'(WINDOW_EDGES)) begin
                    locked        <= 1'b0;
                    qualify_count <= '0;
                    ones          <= '0;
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
