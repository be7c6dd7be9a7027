`default_nettype none

// ctrl sequences Reuvix on clk_ctl (ref/2). Once ctrl_amp has brought the tank's swing into
// its window, it picks the band by a binary search on a div32 count, tracks without injection
// and refines the band from the vctl window flags, turns injection on while refdel is aligned to
// the locked div16 edge, and then tracks frequency by pulse gating until both loops alternate.
// Each logic cycle sees the detector's two decisions of the previous two reference cycles as
// the pair (dec, dec_prev), two clk_ctl cycles late through the synchronisers.
module ctrl (
    input  wire        clk_ctl,
    input  wire        rst_n,

    // register port
    input  wire [3:0]  addr,
    input  wire [7:0]  wdata,
    input  wire        we,
    output wire [7:0]  rdata,

    // from the analog side
    input  wire        swing_lo,
    input  wire        swing_mid,
    input  wire        swing_hi,
    input  wire        dec,
    input  wire        dec_prev,
    input  wire        win_lo,
    input  wire        win_hi,
    input  wire        vctl_edge,
    input  wire        div32,

    // to the analog side
    output logic       en,
    output logic [2:0] band,
    output logic [2:0] coarse,
    output logic [6:0] fine,
    output logic       inj_en,
    output logic       pump_en,
    output logic       track,
    output logic       ifine,
    output logic       prop,
    output logic       pre,
    output logic [5:0] amp_code,

    // pins
    output logic       lock,
    output logic       lol,
    output logic       cal_fail
);

    localparam logic [3:0] IDLE = 4'd0, BIAS = 4'd1, SEARCH = 4'd2, TRACK = 4'd3, REFINE = 4'd4,
                           INJECT = 4'd5, FTL = 4'd6, LOCKED = 4'd7, CAL_FAIL = 4'd8,
                           FREE = 4'd9, OFF = 4'd10;
    localparam logic [1:0] ILCM = 2'd0, MANUAL = 2'd1, FREE_RUN = 2'd2, POWER_OFF = 2'd3;
    localparam logic [2:0] CAUSE_TIMEOUT = 3'd0, CAUSE_RANGE = 3'd1, CAUSE_EDGE = 3'd2,
                           CAUSE_ALIGN = 3'd3, CAUSE_AMPLITUDE = 3'd4;

    // sequence timing in clk_ctl cycles
    localparam int SWING_HOLD = 16;
    localparam int BIAS_DWELLS = 80;
    localparam int SETTLE = 8;
    localparam int TRIM_DWELLS = 8;
    localparam int WINDOW = 128;
    localparam int RANGE_LIMIT = 6;
    localparam int TRACK_TIMEOUT = 250;
    localparam int EDGE_HOLD = 16;
    localparam int REFINES = 2;
    localparam int PRE_HOLD = 64;
    localparam int INJECT_TIMEOUT = 300;
    localparam int FTL_TIMEOUT = 1000;
    localparam int TRACK_WINDOWS = 2;
    localparam int SLIP_WINDOWS = 4;

    // reset, asserted at once and released on clk_ctl
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk_ctl or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    // synchronisers
    logic s_swing_lo, s_swing_mid, s_swing_hi, s_dec, s_prev, s_lo, s_hi, s_edge;
    logic s_swing;

    ctrl_sync #(.WIDTH(8)) inputs (
        .clk(clk_ctl), .rst_n(reset_n),
        .in({swing_lo, swing_mid, swing_hi, dec, dec_prev, win_lo, win_hi, vctl_edge}),
        .out({s_swing_lo, s_swing_mid, s_swing_hi, s_dec, s_prev, s_lo, s_hi, s_edge}));

    assign s_swing = !s_swing_lo && !s_swing_hi;

    // div32 count and its running difference from clk_ctl
    logic [7:0] count, clock_count, difference;

    ctrl_counter counter (.div32(div32), .clk(clk_ctl), .rst_n(reset_n), .count(count));

    always_ff @(posedge clk_ctl or negedge reset_n) begin
        if (!reset_n) clock_count <= '0;
        else          clock_count <= clock_count + 8'd1;
    end
    assign difference = count - clock_count;

    // registers
    logic       enable, relock, clear_lol, track_current, track_prop, ftl_fine;
    logic [1:0] nudge_codes;
    logic [1:0] mode, amp_dwell;
    logic [2:0] cause;
    logic [5:0] amp_reset;
    logic [2:0] band_preset, coarse_preset;
    logic [6:0] fine_preset;
    logic [5:0] gate_period;
    logic [3:0] lock_windows, state;
    logic [4:0] run_limit;

    ctrl_regs regs (
        .clk(clk_ctl), .rst_n(reset_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .enable(enable), .mode(mode), .relock(relock), .band_preset(band_preset),
        .coarse_preset(coarse_preset), .fine_preset(fine_preset), .track_current(track_current),
        .track_prop(track_prop), .ftl_fine(ftl_fine), .nudge_codes(nudge_codes),
        .gate_period(gate_period),
        .lock_windows(lock_windows), .run_limit(run_limit), .clear_lol(clear_lol),
        .amp_reset(amp_reset), .amp_dwell(amp_dwell),
        .band(band), .coarse(coarse), .fine(fine), .amp_code(amp_code), .state(state), .lol(lol),
        .cause(cause));

    // sequencer state
    logic [3:0]  state_q;
    logic [10:0] timer;
    logic [4:0]  swing_count, edge_count;
    logic [1:0]  search_bit, refines;
    logic [2:0]  band_code;
    logic [7:0]  search_base;
    logic        enable_q;
    logic [1:0]  mode_q;
    logic        timed_out, precharging, counting;
    logic [3:0]  low_recent, high_recent;
    logic        low_seen, high_seen;
    logic        lol_flag;

    logic entered;
    assign entered = state != state_q;

    // amplitude calibration, off with the bias and restarted from the reset code on each start
    logic amp_load, amp_patient, amp_dwell_done, amp_trimmed, amp_stuck, starting;
    logic [6:0] dwells;

    // The code reloads on the same edge as the start changes the band, since a running code
    // in a stronger band would overstress the tank for a cycle.
    assign amp_load = state == IDLE || state == OFF || starting;
    assign amp_patient = state == INJECT || state == FTL || state == LOCKED;

    ctrl_amp amp (
        .clk(clk_ctl), .rst_n(reset_n), .load(amp_load), .patient(amp_patient), .band(band),
        .reset_code(amp_reset), .dwell_select(amp_dwell), .low(s_swing_lo), .middle(s_swing_mid),
        .high(s_swing_hi), .code(amp_code), .dwell(amp_dwell_done), .trimmed(amp_trimmed),
        .stuck(amp_stuck));

    always_ff @(posedge clk_ctl or negedge reset_n) begin
        if (!reset_n)                            dwells <= '0;
        else if (entered || starting || (state == SEARCH && timer == 11'd1)) dwells <= '0;
        else if (amp_dwell_done && dwells != 7'h7f) dwells <= dwells + 7'd1;
    end

    // gating
    logic [5:0] gate_count;
    logic       gating, gate_now, pump_now, take_now, hold_now, ignore_now;

    assign gating = state == FTL || state == LOCKED;
    assign gate_now = gating && gate_count == gate_period - 6'd1;
    assign pump_now = gating && gate_count == 6'd0;
    assign take_now = gating && gate_count == gate_period - 6'd3;
    assign hold_now = gating && (gate_count >= gate_period - 6'd2 || gate_count == 6'd0);
    assign ignore_now = hold_now || (gating && gate_count == 6'd1);

    // Tags follow each logic cycle through the two synchroniser stages, so that the pair seen
    // now is judged by what that cycle did.
    logic [1:0] counted_tag, gated_tag;
    logic       counted, gated;

    always_ff @(posedge clk_ctl or negedge reset_n) begin
        if (!reset_n) begin
            counted_tag <= '0;
            gated_tag   <= '0;
        end else begin
            counted_tag <= {counted_tag[0], (state == TRACK || state == INJECT || gating) && !ignore_now};
            gated_tag   <= {gated_tag[0], pump_now};
        end
    end
    assign counted = counted_tag[1] && (state == TRACK || state == INJECT || gating);
    assign gated = gated_tag[1] && gating;

    // gated decisions
    logic       gated_seen, gated_last;
    logic [4:0] gated_run;
    logic [1:0] gated_changes;

    always_ff @(posedge clk_ctl or negedge reset_n) begin
        if (!reset_n) begin
            gated_seen    <= 1'b0;
            gated_last    <= 1'b0;
            gated_run     <= '0;
            gated_changes <= '0;
        end else if (!gating) begin
            gated_seen    <= 1'b0;
            gated_run     <= '0;
            gated_changes <= '0;
        end else if (gated) begin
            gated_seen <= 1'b1;
            gated_last <= s_dec;
            if (gated_seen && s_dec == gated_last) begin
                if (gated_run != 5'd31) gated_run <= gated_run + 5'd1;
            end else begin
                gated_run <= 5'd1;
            end
            if (gated_seen && s_dec != gated_last && gated_changes != 2'd3)
                gated_changes <= gated_changes + 2'd1;
        end
    end

    // frequency tracking
    // A gated decision weighs 2D against the held code's offset from the ordinary threshold,
    // which is up to half a fine code (0.37 ps) for a rounded code. Pumping at every gate then
    // lets D dither up to 0.46 ps from zero, so once the gated decision has turned twice we
    // bracket the threshold instead. A probe gate holds refdel on the code below or above the
    // average and does not pump. Two probes in a row that find D outside the bracket on the same
    // side make the next gate pump, with refdel one code beyond the last probe, so that the
    // pumped decision has a whole code of margin even if the average has moved. D inside the
    // bracket (0.37 ps wide at tt, around zero) is left alone.
    logic       bracketing, probe_high, outside, pump_gate, pump_high, pumping;
    logic [2:0] hold_code;

    assign pumping = !bracketing || pump_gate;

    always_ff @(posedge clk_ctl or negedge reset_n) begin
        if (!reset_n) begin
            bracketing <= 1'b0;
            probe_high <= 1'b0;
            outside    <= 1'b0;
            pump_gate  <= 1'b0;
            pump_high  <= 1'b0;
        end else if (!gating) begin
            bracketing <= 1'b0;
            outside    <= 1'b0;
            pump_gate  <= 1'b0;
        end else if (gated) begin
            if (!bracketing) begin
                if (gated_changes >= 2'd2) begin
                    bracketing <= 1'b1;
                    probe_high <= !s_dec;
                end
            end else if (pump_gate) begin
                pump_gate <= 1'b0;
            end else if (probe_high ? !s_dec : s_dec) begin
                outside   <= !outside;
                pump_gate <= outside;
                pump_high <= !probe_high;
            end else begin
                outside    <= 1'b0;
                probe_high <= !probe_high;
            end
        end
    end

    // held code, see ctrl_align
    always_comb begin
        if (!bracketing)    hold_code = 3'd0;
        else if (pump_gate) hold_code = pump_high ? 3'd3 : 3'd4;
        else                hold_code = probe_high ? 3'd2 : 3'd1;
    end

    // alignment
    logic aligning, fine_mode, stuck;

    assign aligning = state == INJECT || gating;

    ctrl_align align (
        .clk(clk_ctl), .rst_n(reset_n), .load(!aligning), .preset_coarse(coarse_preset),
        .preset_fine(fine_preset), .update(counted && aligning), .both_high(s_dec && s_prev),
        .both_low(!s_dec && !s_prev), .take(take_now), .hold(hold_now), .hold_code(hold_code),
        .patient(gating), .nudge(gated && pumping), .nudge_up(s_dec), .nudge_codes(nudge_codes),
        .coarse(coarse), .fine(fine), .fine_mode(fine_mode), .stuck(stuck));

    // balance of the decisions over windows of 16 pairs
    // In TRACK a window needs four changes, because a beat of some 100 MHz between div16 and
    // refd gives runs of about 16 equal decisions that would otherwise pass as balanced.
    // Loss of lock also counts unbalanced windows in a row. A phase slipping past the lock points
    // gives runs of some 90 equal decisions, which no window can balance, and the count rule can
    // take over 1000 reference cycles to see the same slip.
    logic [3:0] position, streak, unbalanced;
    logic [5:0] ones;
    logic [4:0] changes;
    logic       last_dec, alternated, balanced;
    logic [5:0] ones_next;
    logic [4:0] changes_next;

    assign alternated = (s_dec != s_prev) || (s_prev != last_dec);
    assign ones_next = ones + {5'b0, s_dec} + {5'b0, s_prev};
    assign changes_next = changes + {4'b0, alternated};
    assign balanced = ones_next >= 6'd8 && ones_next <= 6'd24
                      && changes_next >= (state == TRACK ? 5'd4 : 5'd2);

    always_ff @(posedge clk_ctl or negedge reset_n) begin
        if (!reset_n) begin
            position   <= '0;
            streak     <= '0;
            unbalanced <= '0;
            ones       <= '0;
            changes    <= '0;
            last_dec   <= 1'b0;
        end else if (entered) begin
            position   <= '0;
            streak     <= '0;
            unbalanced <= '0;
            ones       <= '0;
            changes    <= '0;
        end else if (counted) begin
            last_dec <= s_dec;
            position <= position + 4'd1;
            if (position == 4'd15) begin
                ones    <= '0;
                changes <= '0;
                if (!balanced)            streak <= '0;
                else if (streak != 4'd15) streak <= streak + 4'd1;
                if (balanced)                 unbalanced <= '0;
                else if (unbalanced != 4'd15) unbalanced <= unbalanced + 4'd1;
            end else begin
                ones    <= ones_next;
                changes <= changes_next;
            end
        end
    end

    // count held against its window
    logic [7:0] lock_base, drift;
    logic [7:0] stable;
    logic       slipped, count_ok;

    assign drift = difference - lock_base;
    assign slipped = drift != 8'd0 && drift != 8'd1 && drift != 8'hff;
    assign count_ok = stable >= 8'(WINDOW);

    always_ff @(posedge clk_ctl or negedge reset_n) begin
        if (!reset_n) begin
            lock_base <= '0;
            stable    <= '0;
        end else if (state == FTL && (entered || slipped)) begin
            lock_base <= difference;
            stable    <= '0;
        end else if (state == FTL && !count_ok) begin
            stable <= stable + 8'd1;
        end
    end

    // vctl window flags seen within the last 16 cycles of TRACK
    // Tracking dithers vctl by a few track steps, so a band whose target lies just beyond the
    // window shows its flag only part of the time, and one sample in REFINE can miss it.
    always_ff @(posedge clk_ctl or negedge reset_n) begin
        if (!reset_n) begin
            low_recent  <= '0;
            high_recent <= '0;
        end else if (state != TRACK) begin
            low_recent  <= '0;
            high_recent <= '0;
        end else begin
            low_recent  <= s_lo ? 4'd15 : (low_recent != 4'd0 ? low_recent - 4'd1 : 4'd0);
            high_recent <= s_hi ? 4'd15 : (high_recent != 4'd0 ? high_recent - 4'd1 : 4'd0);
        end
    end
    assign low_seen = s_lo || (low_recent != 4'd0 && !s_hi);
    assign high_seen = s_hi || (high_recent != 4'd0 && !s_lo);

    // sequencer
    logic       release_now;
    logic [7:0] window_count;
    logic       too_fast;
    logic [2:0] trial;

    assign release_now = (enable && !enable_q) || mode != mode_q;

    // entry to FREE or a fresh BIAS, in the sequencer's own order of priority
    assign starting = enable && mode != POWER_OFF
                      && (mode == FREE_RUN ? state != FREE
                                           : release_now || state == IDLE || state == OFF || state == FREE);
    assign window_count = count - search_base;
    assign too_fast = window_count > 8'(WINDOW);
    assign trial = band_code | (3'd1 << search_bit);

    always_ff @(posedge clk_ctl or negedge reset_n) begin
        if (!reset_n) begin
            state       <= BIAS;
            state_q     <= IDLE;
            timer       <= '0;
            swing_count <= '0;
            edge_count  <= '0;
            search_bit  <= 2'd2;
            refines     <= '0;
            band_code   <= 3'd4;
            search_base <= '0;
            enable_q    <= 1'b1;
            mode_q      <= ILCM;
            timed_out   <= 1'b0;
            precharging <= 1'b0;
            counting    <= 1'b0;
            lol_flag    <= 1'b0;
            cause       <= CAUSE_TIMEOUT;
            gate_count  <= '0;
        end else begin
            state_q  <= state;
            enable_q <= enable;
            mode_q   <= mode;
            timer    <= entered ? 11'd1 : (timer == 11'h7ff ? timer : timer + 11'd1);

            // gate counter, started so that the first pump follows a gate
            if (!gating)
                gate_count <= 6'd2;
            else if (gate_count >= gate_period - 6'd1)
                gate_count <= '0;
            else
                gate_count <= gate_count + 6'd1;

            if (clear_lol) lol_flag <= 1'b0;
            if (state != REFINE) precharging <= 1'b0;
            if (state != SEARCH) counting <= 1'b0;

            if (!enable) begin
                state <= IDLE;
            end else if (mode == POWER_OFF) begin
                state <= OFF;
            end else if (mode == FREE_RUN) begin
                state     <= FREE;
                band_code <= band_preset;
            end else if (release_now || state == IDLE || state == OFF || state == FREE) begin
                state       <= BIAS;
                swing_count <= '0;
                lol_flag    <= 1'b0;
                band_code   <= mode == MANUAL ? band_preset : 3'd4;
            end else if (relock) begin
                state      <= mode == MANUAL ? TRACK : SEARCH;
                band_code  <= mode == MANUAL ? band_preset : 3'd0;
                search_bit <= 2'd2;
                refines    <= '0;
                lol_flag   <= 1'b0;
            end else if (amp_stuck && state >= BIAS && state <= FTL) begin
                state <= CAL_FAIL;
                cause <= CAUSE_AMPLITUDE;
            end else begin
                case (state)
                    BIAS: begin
                        swing_count <= s_swing ? (swing_count == 5'(SWING_HOLD) ? swing_count : swing_count + 5'd1) : '0;
                        if (swing_count == 5'(SWING_HOLD)) begin
                            state      <= mode == MANUAL ? TRACK : SEARCH;
                            band_code  <= mode == MANUAL ? band_preset : 3'd0;
                            search_bit <= 2'd2;
                            refines    <= '0;
                        end else if (dwells >= 7'(BIAS_DWELLS)) begin
                            state <= CAL_FAIL;
                            cause <= CAUSE_TIMEOUT;
                        end
                    end

                    // band_code holds the bits decided so far, and band shows the trial. The
                    // count window opens once the amplitude has been trimmed for the trial band.
                    SEARCH: begin
                        if (!counting) begin
                            if (timer >= 11'(SETTLE) && (amp_trimmed || dwells >= 7'(TRIM_DWELLS))) begin
                                search_base <= count;
                                counting    <= 1'b1;
                                timer       <= 11'd1;
                            end
                        end else if (timer == 11'(WINDOW)) begin
                            timer    <= 11'd1;
                            counting <= 1'b0;
                            if (too_fast) band_code <= trial;
                            if (search_bit != 2'd0) begin
                                search_bit <= search_bit - 2'd1;
                            end else if ((trial == 3'd7 && too_fast && window_count > 8'(WINDOW + RANGE_LIMIT))
                                         || (trial == 3'd1 && !too_fast && window_count < 8'(WINDOW - RANGE_LIMIT))) begin
                                state <= CAL_FAIL;
                                cause <= CAUSE_RANGE;
                            end else begin
                                state <= TRACK;
                            end
                        end
                    end

                    TRACK: begin
                        edge_count <= s_edge ? (edge_count == 5'(EDGE_HOLD) ? edge_count : edge_count + 5'd1) : '0;
                        timed_out  <= timer >= 11'(TRACK_TIMEOUT);
                        if (streak >= 4'(TRACK_WINDOWS) || edge_count == 5'(EDGE_HOLD) || timer >= 11'(TRACK_TIMEOUT))
                            state <= REFINE;
                    end

                    // A band step restarts tracking from vmid, where the new band lies within about
                    // half a band of the target. From the old vctl it can be a full band off, a
                    // beat that the bang-bang loop does not always pull in.
                    REFINE: begin
                        edge_count <= '0;
                        if (precharging) begin
                            if (timer >= 11'(PRE_HOLD)) begin
                                precharging <= 1'b0;
                                state       <= TRACK;
                            end
                        end else if ((low_seen || high_seen) && mode == ILCM && refines != 2'(REFINES)) begin
                            refines <= refines + 2'd1;
                            if ((low_seen && band_code == 3'd7) || (high_seen && band_code == 3'd0)) begin
                                state <= CAL_FAIL;
                                cause <= CAUSE_RANGE;
                            end else begin
                                precharging <= 1'b1;
                                band_code   <= low_seen ? band_code + 3'd1 : band_code - 3'd1;
                            end
                        end else if (s_edge) begin
                            state <= CAL_FAIL;
                            cause <= CAUSE_EDGE;
                        end else if (timed_out) begin
                            state <= CAL_FAIL;
                            cause <= CAUSE_TIMEOUT;
                        end else begin
                            state <= INJECT;
                        end
                    end

                    INJECT: begin
                        if (fine_mode && streak >= lock_windows)
                            state <= FTL;
                        else if (stuck) begin
                            state <= CAL_FAIL;
                            cause <= CAUSE_ALIGN;
                        end else if (timer >= 11'(INJECT_TIMEOUT)) begin
                            state <= CAL_FAIL;
                            cause <= CAUSE_TIMEOUT;
                        end
                    end

                    FTL: begin
                        if (streak >= lock_windows && gated_changes >= 2'd2 && count_ok)
                            state <= LOCKED;
                        else if (stuck) begin
                            state <= CAL_FAIL;
                            cause <= CAUSE_ALIGN;
                        end else if (timer >= 11'(FTL_TIMEOUT)) begin
                            state <= CAL_FAIL;
                            cause <= CAUSE_TIMEOUT;
                        end
                    end

                    // loss of lock is flagged and left to CTRL.relock
                    LOCKED: begin
                        if (slipped || unbalanced >= 4'(SLIP_WINDOWS) || gated_run >= run_limit || s_edge
                            || amp_stuck || stuck)
                            lol_flag <= 1'b1;
                    end

                    CAL_FAIL: ;

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // outputs
    always_comb begin
        en      = 1'b1;
        band    = band_code;
        inj_en  = 1'b0;
        pump_en = 1'b0;
        track   = 1'b0;
        ifine   = 1'b1;
        prop    = 1'b0;
        pre     = 1'b0;
        case (state)
            IDLE, OFF: en = 1'b0;
            BIAS, FREE: pre = 1'b1;
            SEARCH: begin
                pre  = 1'b1;
                band = trial;
            end
            TRACK: begin
                track = 1'b1;
                ifine = !track_current;
                prop  = track_prop;
            end
            REFINE: begin
                pre   = precharging;
                track = !precharging;
                ifine = !track_current;
                prop  = track_prop && !precharging;
            end
            INJECT: begin
                inj_en = 1'b1;
                ifine  = ftl_fine;
            end
            FTL, LOCKED: begin
                inj_en  = !gate_now;
                pump_en = pump_now && pumping;
                ifine   = ftl_fine;
            end
            default: ;
        endcase
    end

    assign lock = state == LOCKED && !lol_flag;
    assign lol = lol_flag;
    assign cal_fail = state == CAL_FAIL;

endmodule

`default_nettype wire
