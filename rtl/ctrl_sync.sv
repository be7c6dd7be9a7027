`default_nettype none

module ctrl_sync #(
    parameter int WIDTH = 1
) (
    input  wire             clk,
    input  wire             rst_n,
    input  wire [WIDTH-1:0] in,
    output wire [WIDTH-1:0] out
);

    logic [WIDTH-1:0] meta, stable;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta   <= '0;
            stable <= '0;
        end else begin
            meta   <= in;
            stable <= meta;
        end
    end

    assign out = stable;

endmodule

`default_nettype wire
