// Start-up trim calibration

module calibration #(
    parameter int WAIT_CYCLES   = 256,
    parameter int SETTLE_CYCLES = 100,
    parameter int WINDOW_CYCLES = 2552,
    parameter int TARGET_COUNT  = 250,
    parameter int COUNT_MIN     = 150,
    parameter int COUNT_MAX     = 350
) (
    input  logic       clk,
    input  logic       en,
    input  logic       ready,
    input  logic       slope,
    output logic [5:0] trim,
    output logic       cal_sel,
    output logic       cal_done
);

    // Widths
    localparam int LONGEST_CYCLES =
        (WINDOW_CYCLES > WAIT_CYCLES)
            ? ((WINDOW_CYCLES > SETTLE_CYCLES) ? WINDOW_CYCLES : SETTLE_CYCLES)
            : ((WAIT_CYCLES > SETTLE_CYCLES) ? WAIT_CYCLES : SETTLE_CYCLES);
    localparam int TIMER_WIDTH = $clog2(LONGEST_CYCLES + 1);
    localparam int COUNT_WIDTH = $clog2(COUNT_MAX + 2);

    localparam logic [TIMER_WIDTH-1:0] TIMER_FULL = '1;
    localparam logic [COUNT_WIDTH-1:0] COUNT_FULL = '1;
    localparam logic [5:0] TRIM_RESET = 6'b100000;
    localparam logic [5:0] TRIM_TOP   = 6'b111111;

    typedef enum logic [2:0] {
        WAITING,
        SETTLING,
        COUNTING,
        DECIDING,
        DONE,
        STOPPED
    } state_t;

    state_t                 state;
    logic [TIMER_WIDTH-1:0] timer;
    logic [COUNT_WIDTH-1:0] edge_count;
    logic [COUNT_WIDTH-1:0] last_count;
    logic [2:0]             bit_index;
    logic                   comparing;
    logic                   last_kept;
    logic                   restarted;

    logic       reset_request_n;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] slope_sync;
    logic       slope_last;
    logic       slope_edge;

    logic running;
    logic gate_open;
    logic gated_clock;

    // Gate the clock once the search has ended
    // The latch is transparent while CLK is low, so the enable only changes
    // while the AND gate is closed and the gated clock cannot glitch. The
    // reset path forces running high, which reopens the gate for the
    // synchroniser below.
    assign running = (state != DONE) && (state != STOPPED);

    always_latch begin
        if (!clk)
            gate_open = running;
    end

    assign gated_clock = clk & gate_open;

    // Synchronise reset release
    assign reset_request_n = en & ready;

    always_ff @(posedge gated_clock or negedge reset_request_n) begin
        if (!reset_request_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Synchronise slope and detect both edges
    always_ff @(posedge gated_clock or negedge reset_n) begin
        if (!reset_n) begin
            slope_sync <= 2'b00;
            slope_last <= 1'b0;
        end else begin
            slope_sync <= {slope_sync[0], slope};
            slope_last <= slope_sync[1];
        end
    end

    assign slope_edge = slope_sync[1] ^ slope_last;

    // Decision helpers
    logic                 count_valid;
    logic                 count_above;
    logic [COUNT_WIDTH:0] distance_now;
    logic [COUNT_WIDTH:0] distance_last;
    logic [5:0]           trial_code;
    logic [5:0]           final_code;

    assign count_valid = (edge_count >= COUNT_WIDTH'(COUNT_MIN))
                      && (edge_count <= COUNT_WIDTH'(COUNT_MAX));
    assign count_above = edge_count > COUNT_WIDTH'(TARGET_COUNT);

    always_comb begin
        distance_now = (edge_count > COUNT_WIDTH'(TARGET_COUNT))
            ? {1'b0, edge_count} - (COUNT_WIDTH + 1)'(TARGET_COUNT)
            : (COUNT_WIDTH + 1)'(TARGET_COUNT) - {1'b0, edge_count};
        distance_last = (last_count > COUNT_WIDTH'(TARGET_COUNT))
            ? {1'b0, last_count} - (COUNT_WIDTH + 1)'(TARGET_COUNT)
            : (COUNT_WIDTH + 1)'(TARGET_COUNT) - {1'b0, last_count};
    end

    // Clear a rejected bit and try the next one
    always_comb begin
        trial_code = trim;
        if (!count_above)
            trial_code[bit_index] = 1'b0;
        if (bit_index != 3'd0)
            trial_code[bit_index - 3'd1] = 1'b1;
    end

    // Pick the code nearer to the target
    // The search result stands on a tie. When the last bit was kept, the
    // extra window measured the code above it; otherwise it measured the
    // search result itself, and the last trial lies one code above.
    always_comb begin
        if (last_kept)
            final_code = (distance_now < distance_last) ? trim : trim - 6'd1;
        else
            final_code = (distance_last < distance_now) ? trim + 6'd1 : trim;
    end

    // Sequence the search
    always_ff @(posedge gated_clock or negedge reset_n) begin
        if (!reset_n) begin
            state      <= WAITING;
            timer      <= '0;
            edge_count <= '0;
            last_count <= '0;
            bit_index  <= 3'd5;
            comparing  <= 1'b0;
            last_kept  <= 1'b0;
            restarted  <= 1'b0;
            trim       <= TRIM_RESET;
            cal_sel    <= 1'b0;
            cal_done   <= 1'b0;
        end else begin
            case (state)

                // Wait for the analog part, then apply the tap
                WAITING: begin
                    if (timer == TIMER_WIDTH'(WAIT_CYCLES - 1)) begin
                        timer   <= '0;
                        cal_sel <= 1'b1;
                        state   <= SETTLING;
                    end else if (timer != TIMER_FULL) begin
                        timer <= timer + 1'b1;
                    end
                end

                // Let the rate settle after a code change
                SETTLING: begin
                    if (timer == TIMER_WIDTH'(SETTLE_CYCLES - 1)) begin
                        timer      <= '0;
                        edge_count <= '0;
                        state      <= COUNTING;
                    end else if (timer != TIMER_FULL) begin
                        timer <= timer + 1'b1;
                    end
                end

                // Count slope edges over the window
                COUNTING: begin
                    if (slope_edge && edge_count != COUNT_FULL)
                        edge_count <= edge_count + 1'b1;
                    if (timer == TIMER_WIDTH'(WINDOW_CYCLES - 1)) begin
                        timer <= '0;
                        state <= DECIDING;
                    end else if (timer != TIMER_FULL) begin
                        timer <= timer + 1'b1;
                    end
                end

                // Judge the count
                DECIDING: begin
                    timer <= '0;
                    if (!count_valid) begin
                        trim      <= TRIM_RESET;
                        cal_sel   <= 1'b0;
                        bit_index <= 3'd5;
                        comparing <= 1'b0;
                        if (restarted) begin
                            state <= STOPPED;
                        end else begin
                            restarted <= 1'b1;
                            state     <= WAITING;
                        end
                    end else if (comparing) begin
                        trim     <= final_code;
                        cal_sel  <= 1'b0;
                        cal_done <= 1'b1;
                        state    <= DONE;
                    end else if (bit_index != 3'd0) begin
                        trim      <= trial_code;
                        bit_index <= bit_index - 3'd1;
                        state     <= SETTLING;
                    end else begin
                        last_count <= edge_count;
                        last_kept  <= count_above;

                        // Finish at the top code, which has no neighbour above
                        if (count_above && trim == TRIM_TOP) begin
                            cal_sel  <= 1'b0;
                            cal_done <= 1'b1;
                            state    <= DONE;
                        end else begin
                            trim      <= count_above ? trim + 6'd1 : trim - 6'd1;
                            comparing <= 1'b1;
                            state     <= SETTLING;
                        end
                    end
                end

                // Hold until the next reset
                DONE, STOPPED: begin
                end

                default: begin
                    state <= STOPPED;
                end

            endcase
        end
    end

endmodule
