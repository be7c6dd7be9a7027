`default_nettype none

// div32 runs its own 8-bit counter, which crosses into clk_ctl in Gray code so that a sample
// taken mid-change is off by one count at most. Only differences of the count are used, so
// its value after reset does not matter.
module ctrl_counter (
    input  wire       div32,
    input  wire       clk,
    input  wire       rst_n,
    output logic [7:0] count
);

    logic [7:0] binary, gray;
    logic [7:0] gray_sync;

    // div32 domain
    always_ff @(posedge div32 or negedge rst_n) begin
        if (!rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 8'd1;
            gray   <= (binary + 8'd1) ^ ((binary + 8'd1) >> 1);
        end
    end

    ctrl_sync #(.WIDTH(8)) sync (.clk(clk), .rst_n(rst_n), .in(gray), .out(gray_sync));

    // back to binary
    assign count = gray_sync ^ (gray_sync >> 1) ^ (gray_sync >> 2) ^ (gray_sync >> 3)
                 ^ (gray_sync >> 4) ^ (gray_sync >> 5) ^ (gray_sync >> 6) ^ (gray_sync >> 7);

endmodule

`default_nettype wire
