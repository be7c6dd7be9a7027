`default_nettype none

// The tank's tail is a DAC of 4 uA units above a 40 uA base, and we step its code once per dwell
// from the swing comparators: up while swing_lo, down while swing_hi, and inside the window toward
// the target comparator until the code is the lowest one with swing_mid high. A band change
// scales the code by the band's current weight, and the reset code counts as a band 0 code. From
// INJECT on, a re-trim starts only after a window flag has held for 64 dwells, and then runs to
// the target like any other.
module ctrl_amp (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       load,
    input  wire       patient,
    input  wire [2:0] band,
    input  wire [5:0] reset_code,
    input  wire [1:0] dwell_select,
    input  wire       low,
    input  wire       middle,
    input  wire       high,
    output logic [5:0] code,
    output logic       dwell,
    output logic       trimmed,
    output logic       stuck
);

    localparam logic [5:0] RESET_CODE = 6'd7;
    localparam int DWELL_CYCLES = 10;
    localparam int PATIENCE = 64;
    localparam int END_HOLD = 4;

    // the 40 uA base in code units
    localparam int BASE_UNITS = 10;

    // Tail current of each band against band 0, in 1/256, written by model/amplitude_weights.py
    // (make amplitude-codes). The weights are the mean over the
    // corners and temperature ends of (10 + code) / (10 + code at band 0), from the centred codes
    // of model/amplitude_code.py.
    function automatic logic [8:0] weight(input logic [2:0] index);
        case (index)
            3'd0: weight = 9'd256;
            3'd1: weight = 9'd272;
            3'd2: weight = 9'd292;
            3'd3: weight = 9'd312;
            3'd4: weight = 9'd331;
            3'd5: weight = 9'd348;
            3'd6: weight = 9'd367;
            default: weight = 9'd382;
        endcase
    endfunction

    // new band weight over old band weight in 1/256 for every pair, constants after elaboration
    logic [639:0] ratios;

    for (genvar old_band = 0; old_band < 8; old_band++) begin : ratio_rows
        for (genvar new_band = 0; new_band < 8; new_band++) begin : ratio_columns
            assign ratios[(old_band * 8 + new_band) * 10 +: 10] =
                10'((256 * weight(3'(new_band)) + weight(3'(old_band)) / 2) / weight(3'(old_band)));
        end
    end

    // dwell
    logic [6:0] dwell_count, dwell_length;
    logic       dwell_end;

    assign dwell_length = 7'(DWELL_CYCLES) << dwell_select;
    assign dwell_end = dwell_count >= dwell_length - 7'd1;

    // band scaling
    logic [2:0]  band_q;
    logic        band_step, from_reset;
    logic [6:0]  units;
    logic [9:0]  ratio;
    logic [16:0] scaled;
    logic [8:0]  scaled_units;
    logic [5:0]  scaled_code;

    assign band_step = band != band_q && !patient;
    assign dwell = dwell_end && !load && !band_step;
    assign units = {1'b0, code} + 7'(BASE_UNITS);
    assign ratio = ratios[{band_q, band} * 10 +: 10];
    // The reset code is scaled down rather than to the nearest code, so that no band starts
    // nearer the stress limit than band 0 does.
    assign scaled = units * ratio + (from_reset ? 17'd0 : 17'd128);
    assign scaled_units = scaled[16:8];
    assign scaled_code = scaled_units < 9'(BASE_UNITS) ? 6'd0
                       : (scaled_units > 9'(BASE_UNITS + 63) ? 6'd63 : 6'(scaled_units - 9'(BASE_UNITS)));

    // comparison at the dwell's end
    logic       below, retrim;
    logic [6:0] held, held_next;
    logic [2:0] end_count;
    logic       flagged, allowed, want_up, want_down, at_change, at_end;

    assign flagged = low || high;
    assign held_next = !flagged ? 7'd0 : (held == 7'(PATIENCE) ? held : held + 7'd1);
    assign allowed = !patient || retrim || held_next == 7'(PATIENCE);

    // swing_hi wins over swing_lo, since a step down is the safe one if both ever read high
    always_comb begin
        want_up   = 1'b0;
        want_down = 1'b0;
        at_change = 1'b0;
        if (high)                            want_down = 1'b1;
        else if (low)                        want_up = 1'b1;
        else if (trimmed)                    ;
        else if (!middle)                    want_up = 1'b1;
        else if (below || code == 6'd0)      at_change = 1'b1;
        else                                 want_down = 1'b1;
    end
    assign at_end = (high && code == 6'd0) || (low && !high && code == 6'd63);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code        <= RESET_CODE;
            band_q      <= 3'd0;
            from_reset  <= 1'b1;
            dwell_count <= '0;
            below       <= 1'b0;
            trimmed     <= 1'b0;
            retrim      <= 1'b0;
            held        <= '0;
            end_count   <= '0;
        end else begin
            band_q <= band;

            if (load) begin
                code        <= reset_code;
                band_q      <= 3'd0;
                from_reset  <= 1'b1;
                dwell_count <= '0;
                below       <= 1'b0;
                trimmed     <= 1'b0;
                retrim      <= 1'b0;
                held        <= '0;
                end_count   <= '0;
            end else if (band_step) begin
                code        <= scaled_code;
                from_reset  <= 1'b0;
                dwell_count <= '0;
                below       <= 1'b0;
                trimmed     <= 1'b0;
            end else if (!dwell_end) begin
                dwell_count <= dwell_count + 7'd1;
            end else begin
                dwell_count <= '0;
                from_reset  <= 1'b0;
                held        <= held_next;
                end_count   <= !at_end ? 3'd0 : (end_count == 3'(END_HOLD) ? end_count : end_count + 3'd1);
                if (!patient)                       retrim <= 1'b0;
                else if (held_next == 7'(PATIENCE)) retrim <= 1'b1;

                if (allowed) begin
                    if (want_up && code != 6'd63) begin
                        code    <= code + 6'd1;
                        below   <= 1'b1;
                        trimmed <= 1'b0;
                    end else if (want_down && code != 6'd0) begin
                        code    <= code - 6'd1;
                        below   <= 1'b0;
                        trimmed <= 1'b0;
                    end else if (at_change) begin
                        trimmed <= 1'b1;
                        retrim  <= 1'b0;
                    end
                end
            end
        end
    end

    assign stuck = end_count == 3'(END_HOLD);

endmodule

`default_nettype wire
