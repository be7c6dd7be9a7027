`default_nettype none

// Alignment moves refdel until the detector's ordinary decisions split evenly around the locked
// div16 edge. It steps the coarse code first, once for every eight pairs that mostly agree, and
// switches to the fine code once they turn or split. Near either end of the fine range a coarse step with an opposite fine jump keeps the
// threshold close to where it was. A running average of the fine code is kept for the gated
// cycles, when refdel must not carry the alignment's own dither. After each gated pump the code
// is nudged by the shift that the pump gives the locked phase, which the alignment would
// otherwise chase for several gating periods at K = 8.
module ctrl_align (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       load,
    input  wire [2:0] preset_coarse,
    input  wire [6:0] preset_fine,
    input  wire       update,
    input  wire       both_high,
    input  wire       both_low,
    input  wire       hold,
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
    logic [9:0] average;
    logic [2:0] pace;
    logic       stepped_up, stepped, warm;
    logic [1:0] rest;
    logic       ready;
    logic [3:0] highs, lows, high_total, low_total;

    logic [9:0] rounded;
    logic       step_down, step_up;
    logic signed [11:0] error;

    // In frequency tracking the fine code waits out the synchronisers' latency after each step,
    // which keeps its dither within about one code of the threshold.
    assign ready = !patient || rest == 2'd0;
    assign step_down = update && both_high && ready;
    assign step_up = update && both_low && ready;
    assign error = $signed({2'b00, fine_code, 3'b000}) - $signed({2'b00, average});
    assign rounded = (average + 10'd4) >> 3;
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
            average     <= 10'd512;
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
            average     <= {preset_fine, 3'b000};
            fine_mode   <= 1'b0;
            pace        <= '0;
            stepped     <= 1'b0;
            stepped_up  <= 1'b0;
            stuck       <= 1'b0;
        end else if (nudge && fine_mode) begin
            // a pump moves the locked phase by about one pump step over beta
            if (nudge_up && fine_code <= 7'd127 - {5'b0, nudge_codes}) begin
                fine_code <= fine_code + {5'b0, nudge_codes};
                average   <= average + {5'b0, nudge_codes, 3'b000};
            end else if (!nudge_up && fine_code >= {5'b0, nudge_codes}) begin
                fine_code <= fine_code - {5'b0, nudge_codes};
                average   <= average - {5'b0, nudge_codes, 3'b000};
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
                average     <= {fine_code + 7'(JUMP), 3'b000};
            end else if (fine_code != 7'd0) begin
                fine_code <= fine_code - 7'd1;
                average   <= average + 10'($signed(error) >>> 3);
            end else begin
                stuck <= 1'b1;
            end
        end else if (step_up) begin
            if (fine_code >= 7'(FINE_HIGH) && coarse_code != 3'd7) begin
                coarse_code <= coarse_code + 3'd1;
                fine_code   <= fine_code - 7'(JUMP);
                average     <= {fine_code - 7'(JUMP), 3'b000};
            end else if (fine_code != 7'd127) begin
                fine_code <= fine_code + 7'd1;
                average   <= average + 10'($signed(error) >>> 3);
            end else begin
                stuck <= 1'b1;
            end
        end else if (update) begin
            average <= average + 10'($signed(error) >>> 3);
        end
    end

    assign coarse = coarse_code;
    assign fine = hold ? (rounded > 10'd127 ? 7'd127 : rounded[6:0]) : fine_code;

endmodule

`default_nettype wire
