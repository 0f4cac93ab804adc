// Power-up trim of the discriminator offset. After reset the code rests at
// 10000 with cal low, so the raw offset can be measured. A start pulse raises
// cal and runs a successive-approximation search from the MSB: each trial
// bit is set, left to settle for four cycles, and kept when the majority of
// seven synchronised discriminator samples reads low (trip point still above
// the baseline). Then cal falls, done rises, and the code holds until reset.
// mute covers the search and the few cycles the comparator needs to leave the
// calibration threshold, so that no search step reaches the hit output.
module calib #(
    parameter int BITS = 5,
    parameter int SETTLE = 4,
    parameter int VOTES = 7,
    parameter int HOLD = 4
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            start,
    input  logic            disc,
    output logic [BITS-1:0] trim,
    output logic            cal,
    output logic            done,
    output logic            mute
);

    localparam int BIT_W = $clog2(BITS);
    localparam int SETTLE_W = $clog2(SETTLE);
    localparam int VOTE_W = $clog2(VOTES + 1);

    typedef enum logic [1:0] {IDLE, SETTLING, VOTING, FINISHED} state_t;

    state_t              state;
    logic [BIT_W-1:0]    bit_index;
    logic [SETTLE_W-1:0] settle_count;
    logic [VOTE_W-1:0]   vote_count;
    logic [VOTE_W-1:0]   high_votes;
    logic [1:0]          disc_sync;
    logic [1:0]          start_sync;
    logic                start_seen;
    logic [HOLD-1:0]     cal_history;

    // synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            disc_sync  <= '0;
            start_sync <= '0;
        end else begin
            disc_sync  <= {disc_sync[0], disc};
            start_sync <= {start_sync[0], start};
        end
    end

    assign start_seen = start_sync[1];

    // hit mute
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_history <= '0;
            mute        <= 1'b0;
        end else begin
            cal_history <= {cal_history[HOLD-2:0], cal};
            mute        <= cal | (|cal_history) | (state == IDLE && start_seen);
        end
    end

    // search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            trim         <= BITS'(1) << (BITS - 1);
            cal          <= 1'b0;
            done         <= 1'b0;
            bit_index    <= BIT_W'(BITS - 1);
            settle_count <= '0;
            vote_count   <= '0;
            high_votes   <= '0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_seen) begin
                        state        <= SETTLING;
                        cal          <= 1'b1;
                        trim         <= BITS'(1) << (BITS - 1);
                        bit_index    <= BIT_W'(BITS - 1);
                        settle_count <= '0;
                    end
                end

                SETTLING: begin
                    settle_count <= settle_count + 1'b1;
                    if (settle_count == SETTLE_W'(SETTLE - 1)) begin
                        state      <= VOTING;
                        vote_count <= '0;
                        high_votes <= '0;
                    end
                end

                VOTING: begin
                    vote_count <= vote_count + 1'b1;
                    high_votes <= high_votes + VOTE_W'(disc_sync[1]);
                    if (vote_count == VOTE_W'(VOTES - 1)) begin
                        // The last sample is counted here, not in high_votes.
                        if (high_votes + VOTE_W'(disc_sync[1]) > VOTE_W'(VOTES / 2))
                            trim[bit_index] <= 1'b0;
                        if (bit_index == '0) begin
                            state <= FINISHED;
                            cal   <= 1'b0;
                            done  <= 1'b1;
                        end else begin
                            bit_index              <= bit_index - 1'b1;
                            trim[bit_index - 1'b1] <= 1'b1;
                            settle_count           <= '0;
                            state                  <= SETTLING;
                        end
                    end
                end

                default: state <= FINISHED;
            endcase
        end
    end

endmodule
