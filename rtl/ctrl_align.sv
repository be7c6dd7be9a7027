`default_nettype none

// Alignment moves refdel until the detector's ordinary decisions split evenly around the locked
// div16 edge. It steps the coarse code first, once for every eight pairs that mostly agree, and
// switches to the fine code once they turn or split. Near either end of the fine range a coarse
// step with an opposite fine jump keeps the threshold close to where it was. A running average
// of the fine code gives the code that refdel holds through a gated cycle (rounded, or the code
// below or above it), so that the gated decision does not carry the alignment's own dither.
// After each gated pump the code is nudged by the shift that the pump gives the locked phase,
// which the alignment would otherwise chase for several gating periods at K = 8.
module ctrl_align (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       load,
    input  wire [2:0] preset_coarse,
    input  wire [6:0] preset_fine,
    input  wire       update,
    input  wire       both_high,
    input  wire       both_low,
    input  wire       take,
    input  wire       hold,
    input  wire [2:0] hold_code,
    input  wire       patient,
    input  wire       nudge,
    input  wire       nudge_up,
    input  wire [1:0] nudge_codes,
    output logic [2:0] coarse,
    output logic [6:0] fine,
    output logic       fine_mode,
    output logic       stuck
);

    localparam int COARSE_PACE = 8;
    localparam int COARSE_AGREE = 6;
    localparam int FINE_LOW = 8;
    localparam int FINE_HIGH = 119;

    // about one coarse step in fine steps at typical (69 ps over 0.74 ps)
    localparam int JUMP = 92;

    logic [2:0] coarse_code;
    logic [6:0] fine_code;
    // The average keeps five fraction bits. With three, the floored 1/8 step stopped it up to
    // 7/8 of a code below the fine code, and the code below or above it missed the threshold.
    logic [11:0] average;
    logic [2:0] pace;
    logic       stepped_up, stepped, warm;
    logic [1:0] rest;
    logic       ready;
    logic [3:0] highs, lows, high_total, low_total;

    logic [12:0] rounded;
    logic [6:0] below, above, held;
    logic       step_down, step_up;
    logic signed [13:0] error, pull;

    // In frequency tracking the fine code waits out the synchronisers' latency after each step,
    // which keeps its dither within about one code of the threshold.
    assign ready = !patient || rest == 2'd0;
    assign step_down = update && both_high && ready;
    assign step_up = update && both_low && ready;
    assign error = $signed({2'b00, fine_code, 5'b00000}) - $signed({2'b00, average});
    assign pull = error >>> 3;
    assign rounded = ({1'b0, average} + 13'd16) >> 5;
    assign below = average[11:5];
    assign above = below == 7'd127 ? below : below + 7'd1;
    assign high_total = highs + {3'b0, both_high};
    assign low_total = lows + {3'b0, both_low};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                          rest <= '0;
        else if (load)                       rest <= '0;
        else if (fine_mode && (step_down || step_up)) rest <= 2'd2;
        else if (update && rest != 2'd0)     rest <= rest - 2'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            warm        <= 1'b0;
            highs       <= '0;
            lows        <= '0;
            coarse_code <= 3'd3;
            fine_code   <= 7'd64;
            average     <= {7'd64, 5'b00000};
            fine_mode   <= 1'b0;
            pace        <= '0;
            stepped     <= 1'b0;
            stepped_up  <= 1'b0;
            stuck       <= 1'b0;
        end else if (load) begin
            warm        <= 1'b0;
            highs       <= '0;
            lows        <= '0;
            coarse_code <= preset_coarse;
            fine_code   <= preset_fine;
            average     <= {preset_fine, 5'b00000};
            fine_mode   <= 1'b0;
            pace        <= '0;
            stepped     <= 1'b0;
            stepped_up  <= 1'b0;
            stuck       <= 1'b0;
        end else if (nudge && fine_mode) begin
            // a pump moves the locked phase by about one pump step over beta
            if (nudge_up && fine_code <= 7'd127 - {5'b0, nudge_codes}) begin
                fine_code <= fine_code + {5'b0, nudge_codes};
                average   <= average + {5'b0, nudge_codes, 5'b00000};
            end else if (!nudge_up && fine_code >= {5'b0, nudge_codes}) begin
                fine_code <= fine_code - {5'b0, nudge_codes};
                average   <= average - {5'b0, nudge_codes, 5'b00000};
            end
        end else if (update && !fine_mode) begin
            // coarse first, one step for each run of COARSE_PACE pairs that mostly agree
            pace  <= pace + 3'd1;
            highs <= highs + {2'b0, both_high};
            lows  <= lows + {2'b0, both_low};
            if (pace == 3'(COARSE_PACE - 1)) begin
                highs <= '0;
                lows  <= '0;
                warm  <= 1'b1;
                if (!warm) begin
                    // the first pairs still carry tracking and the injection's pull-in
                end else if (high_total >= 4'(COARSE_AGREE) && coarse_code != 3'd0 && !(stepped && stepped_up)) begin
                    coarse_code <= coarse_code - 3'd1;
                    stepped     <= 1'b1;
                    stepped_up  <= 1'b0;
                end else if (low_total >= 4'(COARSE_AGREE) && coarse_code != 3'd7 && !(stepped && !stepped_up)) begin
                    coarse_code <= coarse_code + 3'd1;
                    stepped     <= 1'b1;
                    stepped_up  <= 1'b1;
                end else begin
                    fine_mode <= 1'b1;
                end
            end
        end else if (step_down) begin
            if (fine_code <= 7'(FINE_LOW) && coarse_code != 3'd0) begin
                coarse_code <= coarse_code - 3'd1;
                fine_code   <= fine_code + 7'(JUMP);
                average     <= {fine_code + 7'(JUMP), 5'b00000};
            end else if (fine_code != 7'd0) begin
                fine_code <= fine_code - 7'd1;
                average   <= average + 12'(pull);
            end else begin
                stuck <= 1'b1;
            end
        end else if (step_up) begin
            if (fine_code >= 7'(FINE_HIGH) && coarse_code != 3'd7) begin
                coarse_code <= coarse_code + 3'd1;
                fine_code   <= fine_code - 7'(JUMP);
                average     <= {fine_code - 7'(JUMP), 5'b00000};
            end else if (fine_code != 7'd127) begin
                fine_code <= fine_code + 7'd1;
                average   <= average + 12'(pull);
            end else begin
                stuck <= 1'b1;
            end
        end else if (update) begin
            average <= average + 12'(pull);
        end
    end

    // held code, taken in the cycle before the hold: 0 the rounded average, 1 the code below the
    // average, 2 the code above it, 3 one above the last held code, 4 one below it
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held <= 7'd64;
        end else if (load) begin
            held <= preset_fine;
        end else if (take) begin
            case (hold_code)
                3'd1:    held <= below;
                3'd2:    held <= above;
                3'd3:    held <= held == 7'd127 ? held : held + 7'd1;
                3'd4:    held <= held == 7'd0 ? held : held - 7'd1;
                default: held <= rounded > 13'd127 ? 7'd127 : rounded[6:0];
            endcase
        end
    end

    assign coarse = coarse_code;
    assign fine = hold ? held : fine_code;

endmodule

`default_nettype wire
