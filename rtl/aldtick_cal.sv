// =============================================================================
// aldtick_cal.sv
// Successive-approximation trim search for the Aldtick ring
// =============================================================================

`timescale 1ns / 1ps

module aldtick_cal #(
    parameter logic [4:0] RESET_CODE = 5'd18
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cal_start,
    input  logic       clk_osc,
    output logic [4:0] code,
    output logic       locked,
    output logic       err,
    output logic       railed
);

    // =========================================================================
    // Search constants
    // =========================================================================

    localparam logic [7:0] WARM_EDGES       = 8'd32;
    localparam logic [7:0] WARM_TIMEOUT     = 8'd224;
    localparam logic [7:0] SETTLE_CYCLES    = 8'd8;
    localparam logic [7:0] WINDOW_CYCLES    = 8'd128;
    localparam logic [7:0] COUNT_TARGET     = 8'd64;
    localparam logic [7:0] COUNT_FLOOR      = 8'd32;
    localparam logic [7:0] COUNT_FULL       = 8'd255;

    // The hand-back normally takes about 10 cycles. The timeout is set well
    // above that, so a slow but countable ring still reaches the count checks.
    localparam logic [7:0] HANDBACK_TIMEOUT = 8'd32;

    // clk_osc cycles without a clk_ref beat that mean a missing reference.
    // A beat level lasts 8 reference cycles (250 ns). While clk_ref runs, two
    // seen beats are at most 250 ns and one clk_osc cycle apart, which stays
    // under 16 cycles for any ring between about 4 MHz and 55 MHz.
    localparam logic [4:0] WATCH_CYCLES     = 5'd16;

    typedef enum logic [2:0] {
        IDLE,
        WARM,
        SETTLE,
        WINDOW,
        HANDBACK
    } state_t;

    state_t     state;
    logic [7:0] timer;
    logic [4:0] trial;
    logic [4:0] decided;
    logic       gate;
    logic       parity;
    logic       osc_run;
    logic       start_pending;

    logic       rst_ref_n;
    logic       rst_osc_n;
    logic       enabled;
    logic       start_edge;
    logic       handback_seen;
    logic       warm_seen;

    logic [7:0] edge_count;
    logic [7:0] held_count;
    logic       handback_toggle;
    logic       warm_osc;

    logic       search_locked;
    logic       search_err;
    logic       search_railed;
    logic       ref_lost;
    logic       lost_seen;
    logic       lost_rise;
    logic [3:0] beat_count;

    // =========================================================================
    // clk_ref domain synchronisers
    // =========================================================================

    // Reset synchroniser
    logic reset_first;
    logic reset_second;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            reset_first  <= 1'b0;
            reset_second <= 1'b0;
        end else begin
            reset_first  <= 1'b1;
            reset_second <= reset_first;
        end

    // d_cosim sets its inputs to 0 before time zero without an event, so a
    // reset held low from the start raises no negedge on rst_n. Gating with
    // rst_n in always_comb, which runs once after every process has started,
    // makes rst_ref_n fall at time zero and reset the flops without a clock.
    always_comb rst_ref_n = rst_n & reset_second;

    // Control inputs and hand-back flags
    logic [1:0] en_sync;
    logic [2:0] start_sync;
    logic [1:0] toggle_sync;
    logic [1:0] warm_sync;
    logic [2:0] lost_sync;

    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) begin
            en_sync     <= '0;
            start_sync  <= '0;
            toggle_sync <= '0;
            warm_sync   <= '0;
            lost_sync   <= '0;
            beat_count  <= '0;
        end else begin
            en_sync     <= {en_sync[0], en};
            start_sync  <= {start_sync[1:0], cal_start};
            toggle_sync <= {toggle_sync[0], handback_toggle};
            warm_sync   <= {warm_sync[0], warm_osc};
            lost_sync   <= {lost_sync[1:0], ref_lost};
            beat_count  <= beat_count + 4'd1;
        end

    assign enabled    = en_sync[1];
    assign start_edge = start_sync[1] & ~start_sync[2];
    assign warm_seen  = warm_sync[1];
    assign lost_seen  = lost_sync[1];
    assign lost_rise  = lost_sync[1] & ~lost_sync[2];

    // Every gate fall flips parity and draws exactly one toggle from the
    // counter side, so held_count is current once the two agree.
    assign handback_seen = toggle_sync[1] == parity;

    // =========================================================================
    // clk_osc domain counter
    // =========================================================================

    // The counter side is held in reset whenever no search runs. This clears
    // a gate or count left stale by a ring that stopped with the gate open.
    logic [1:0] osc_reset_sync;

    always_ff @(posedge clk_osc or negedge osc_run)
        if (!osc_run) osc_reset_sync <= 2'b00;
        else          osc_reset_sync <= {osc_reset_sync[0], 1'b1};

    assign rst_osc_n = osc_reset_sync[1];

    // Gate synchroniser, saturating count, freeze on gate fall
    logic [2:0] gate_sync;

    always_ff @(posedge clk_osc or negedge rst_osc_n)
        if (!rst_osc_n) begin
            gate_sync       <= '0;
            edge_count      <= '0;
            held_count      <= '0;
            handback_toggle <= 1'b0;
            warm_osc        <= 1'b0;
        end else begin
            gate_sync <= {gate_sync[1:0], gate};

            if (!gate_sync[1])
                edge_count <= '0;
            else if (edge_count != COUNT_FULL)
                edge_count <= edge_count + 8'd1;

            warm_osc <= gate_sync[1] & (warm_osc | (edge_count >= WARM_EDGES - 8'd1));

            if (!gate_sync[1] && gate_sync[2]) begin
                held_count      <= edge_count;
                handback_toggle <= ~handback_toggle;
            end
        end

    // =========================================================================
    // clk_ref watchdog in the clk_osc domain
    // =========================================================================

    // With no clk_ref the rest of the logic stays in reset. The ring runs
    // whenever en is high, so the watchdog runs on clk_osc. rst_n or en low
    // resets it without a clock, and the release is synchronised to clk_osc.
    // always_comb makes the reset fall at time zero, as for rst_ref_n.
    logic       rst_watch_raw_n;
    logic [1:0] watch_reset_sync;
    logic       rst_watch_n;

    always_comb rst_watch_raw_n = rst_n & en;

    always_ff @(posedge clk_osc or negedge rst_watch_raw_n)
        if (!rst_watch_raw_n) watch_reset_sync <= 2'b00;
        else                  watch_reset_sync <= {watch_reset_sync[0], 1'b1};

    assign rst_watch_n = watch_reset_sync[1];

    // The watchdog is armed from a cal_start edge until the search is seen
    // running, and while it runs. It is not armed after the search ends, so
    // clk_ref may be gated off once locked or err is set. The beat toggles
    // every 8 clk_ref cycles, and 16 clk_osc cycles without a change of the
    // synchronised beat set ref_lost. ref_lost is held for the sequencer
    // until the next cal_start edge, or until en or rst_n falls. The
    // sequencer runs on clk_osc and cannot drop en, so its retry is the
    // cal_start edge.
    logic [2:0] beat_sync;
    logic [2:0] start_watch_sync;
    logic [1:0] run_sync;
    logic       asked;
    logic [4:0] watch;

    always_ff @(posedge clk_osc or negedge rst_watch_n)
        if (!rst_watch_n) begin
            beat_sync        <= '0;
            start_watch_sync <= '0;
            run_sync         <= '0;
            asked            <= 1'b0;
            watch            <= '0;
            ref_lost         <= 1'b0;
        end else begin
            beat_sync        <= {beat_sync[1:0], beat_count[3]};
            start_watch_sync <= {start_watch_sync[1:0], cal_start};
            run_sync         <= {run_sync[0], osc_run};

            // New request
            if (start_watch_sync[1] && !start_watch_sync[2]) begin
                asked    <= 1'b1;
                watch    <= '0;
                ref_lost <= 1'b0;
            end else begin
                if (run_sync[1] || ref_lost)
                    asked <= 1'b0;

                if (!(asked || run_sync[1]) || beat_sync[2] != beat_sync[1])
                    watch <= '0;
                else if (watch != WATCH_CYCLES)
                    watch <= watch + 5'd1;

                if (watch == WATCH_CYCLES)
                    ref_lost <= 1'b1;
            end
        end

    // A lost reference shows as err at once and hides any lock. A pending
    // request also hides the last lock, because with clk_ref gated the search
    // side cannot clear it. The old lock still shows for up to three clk_osc
    // cycles after a cal_start rise, while the edge is synchronised.
    assign err    = search_err | ref_lost;
    assign locked = search_locked & ~ref_lost & ~asked;
    assign railed = search_railed & ~ref_lost & ~asked;

    // =========================================================================
    // Search state machine
    // =========================================================================

    // held_count enters clk_ref without a synchroniser. It settles two clk_ref
    // cycles before toggle_sync shows the matching toggle, so the path needs
    // only a max-delay constraint, not a single-cycle one.
    assign decided = (held_count > COUNT_TARGET) ? (code & ~trial) : code;

    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) begin
            state         <= IDLE;
            timer         <= '0;
            trial         <= '0;
            gate          <= 1'b0;
            parity        <= 1'b0;
            osc_run       <= 1'b0;
            start_pending <= 1'b0;
            code          <= RESET_CODE;
            search_locked <= 1'b0;
            search_err    <= 1'b0;
            search_railed <= 1'b0;
        end else begin
            timer <= timer + 8'd1;

            // A cal_start edge is kept until en is high, because en and
            // cal_start can rise in either order at the end of the ramp. It is
            // also kept while lost_seen is high, because a retry edge reaches
            // here before the watchdog clears ref_lost. A request seen before
            // or with the loss is dropped when lost_seen rises, so only a
            // retry can start a search once ref_lost clears.
            if (lost_rise)
                start_pending <= 1'b0;
            else if (start_edge)
                start_pending <= 1'b1;

            // Abort on disable, restart or lost reference
            if (state != IDLE && (!enabled || start_pending || lost_seen)) begin
                state   <= IDLE;
                gate    <= 1'b0;
                osc_run <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        parity <= 1'b0;
                        if (!enabled) begin
                            search_locked <= 1'b0;
                            search_err    <= 1'b0;
                            search_railed <= 1'b0;
                        end else if (start_pending && !lost_seen) begin
                            start_pending <= 1'b0;
                            search_locked <= 1'b0;
                            search_err    <= 1'b0;
                            search_railed <= 1'b0;
                            osc_run       <= 1'b1;
                            gate          <= 1'b1;
                            timer         <= '0;
                            state         <= WARM;
                        end
                    end

                    // Ring start-up
                    WARM: begin
                        if (warm_seen) begin
                            gate   <= 1'b0;
                            parity <= ~parity;
                            trial  <= 5'b10000;
                            code   <= 5'b10000;
                            timer  <= '0;
                            state  <= SETTLE;
                        end else if (timer == WARM_TIMEOUT - 8'd1) begin
                            search_err <= 1'b1;
                            gate       <= 1'b0;
                            osc_run    <= 1'b0;
                            state      <= IDLE;
                        end
                    end

                    // DAC and ring settling
                    SETTLE: begin
                        if (timer == SETTLE_CYCLES - 8'd1) begin
                            gate  <= 1'b1;
                            timer <= '0;
                            state <= WINDOW;
                        end
                    end

                    // Counting window
                    WINDOW: begin
                        if (timer == WINDOW_CYCLES - 8'd1) begin
                            gate   <= 1'b0;
                            parity <= ~parity;
                            timer  <= '0;
                            state  <= HANDBACK;
                        end
                    end

                    // Count hand-back and bit decision
                    HANDBACK: begin
                        if (handback_seen) begin
                            if (held_count < COUNT_FLOOR || held_count == COUNT_FULL) begin
                                search_err <= 1'b1;
                                osc_run    <= 1'b0;
                                state      <= IDLE;
                            end else if (trial[0]) begin
                                code          <= decided;
                                search_locked <= 1'b1;
                                search_railed <= decided == 5'd0 || decided == 5'd31;
                                osc_run       <= 1'b0;
                                state         <= IDLE;
                            end else begin
                                code  <= decided | (trial >> 1);
                                trial <= trial >> 1;
                                timer <= '0;
                                state <= SETTLE;
                            end
                        end else if (timer == HANDBACK_TIMEOUT - 8'd1) begin
                            search_err <= 1'b1;
                            osc_run    <= 1'b0;
                            state      <= IDLE;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end

endmodule
