// -----------------------------------------------------------------------------
// band_search.sv    Binary bank search by divider edge count
// -----------------------------------------------------------------------------

module band_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [2:0] edges,
    output logic [3:0] band,
    output logic       done
);

    localparam int SETTLE_CLOCKS = 8;
    localparam int COUNT_CLOCKS  = 128;     // 256 reference cycles
    localparam logic [9:0] TARGET = 10'd256;

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT, CHOOSE} phase_t;

    phase_t     phase;
    logic [3:0] code;           // trials kept so far
    logic [3:0] trial_bit;      // one-hot, zero for the neighbour count
    logic [6:0] clocks;
    logic [9:0] count;
    logic [9:0] count_total;
    logic [9:0] count_code;     // at code
    logic [9:0] count_next;     // at code + 1
    logic       code_known;
    logic       next_known;
    logic       keep;

    // A bit at 1 adds bank capacitance and lowers the frequency, so a trial
    // bit stays only while the count still reaches the target.
    assign count_total = count + 10'(edges);
    assign keep        = count_total >= TARGET;

    function automatic logic [9:0] distance(input logic [9:0] value);
        return value >= TARGET ? value - TARGET : TARGET - value;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            code       <= '0;
            band       <= '0;
            trial_bit  <= '0;
            clocks     <= '0;
            count      <= '0;
            count_code <= '0;
            count_next <= '0;
            code_known <= 1'b0;
            next_known <= 1'b0;
            done       <= 1'b0;
        end else begin
            done <= 1'b0;

            // a start restarts a search under way
            if (start) begin
                phase      <= SETTLE;
                code       <= '0;
                band       <= 4'b1000;
                trial_bit  <= 4'b1000;
                code_known <= 1'b0;
                next_known <= 1'b0;
                clocks     <= '0;
            end else case (phase)

                IDLE: ;

                SETTLE: begin
                    clocks <= clocks + 7'd1;
                    if (clocks == 7'(SETTLE_CLOCKS - 1)) begin
                        phase  <= COUNT;
                        clocks <= '0;
                        count  <= '0;
                    end
                end

                // -------------------------------------------------------------
                // Count, keep or clear the trial bit
                // -------------------------------------------------------------

                COUNT: begin
                    clocks <= clocks + 7'd1;
                    count  <= count_total;
                    if (clocks == 7'(COUNT_CLOCKS - 1)) begin
                        clocks <= '0;
                        phase  <= SETTLE;

                        if (trial_bit != 4'd0) begin
                            if (keep) begin
                                code       <= band;
                                count_code <= count_total;
                                code_known <= 1'b1;
                            end else begin
                                count_next <= count_total;
                                next_known <= 1'b1;
                            end
                            trial_bit <= trial_bit >> 1;

                            // after the last bit, count the neighbour of the trial
                            if (trial_bit != 4'b0001)
                                band <= (keep ? band : code) | (trial_bit >> 1);
                            else if (keep && band != 4'd15)
                                band <= band + 4'd1;
                            else if (!keep)
                                band <= code;
                            else
                                phase <= CHOOSE;
                        end else begin
                            if (band == code) begin
                                count_code <= count_total;
                                code_known <= 1'b1;
                            end else begin
                                count_next <= count_total;
                                next_known <= 1'b1;
                            end
                            phase <= CHOOSE;
                        end
                    end
                end

                // -------------------------------------------------------------
                // Nearer of code and code + 1
                // -------------------------------------------------------------

                CHOOSE: begin
                    if (next_known && (!code_known || distance(count_next) < distance(count_code)))
                        band <= code + 4'd1;
                    else
                        band <= code;
                    phase <= IDLE;
                    done  <= 1'b1;
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
