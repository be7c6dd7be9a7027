`timescale 1ns/1ps
`default_nettype none

// Reset test: every output of ctrl must be 0 or 1 from the reset's assertion on, with div32
// stopped, and through the first cycles after release, at every register address.
module ctrl_reset_tb;

    logic       clk_ctl = 1'b0;
    logic       rst_n;
    logic [3:0] addr = 4'd0;
    logic [7:0] wdata = 8'd0;
    logic       we = 1'b0;
    logic       swing_lo = 1'b1, swing_mid = 1'b0, swing_hi = 1'b0;
    logic       dec = 1'b0, dec_prev = 1'b0, win_lo = 1'b0, win_hi = 1'b0;
    logic       vctl_edge = 1'b0, div32 = 1'b0;
    wire  [7:0] rdata;
    wire  [2:0] band, coarse;
    wire  [6:0] fine;
    wire  [5:0] amp_code;
    wire        en, inj_en, pump_en, track, ifine, prop, pre, lock, lol, cal_fail;

    ctrl dut (.*);

    wire [36:0] outputs = {rdata, en, band, coarse, fine, inj_en, pump_en, track, ifine, prop, pre,
                           amp_code, lock, lol, cal_fail};

    int failures = 0;
    int checks = 0;

    task automatic check(input string when);
        for (int address = 0; address < 16; address++) begin
            addr = 4'(address);
            #0.1;
            checks++;
            if ($isunknown(outputs)) begin
                failures++;
                $display("reset_tb: unknown output %b %s, addr %0d, at %0t", outputs, when, address, $time);
            end
        end
    endtask

    always #5 clk_ctl = ~clk_ctl;

    initial begin
        rst_n = 1'bx;
        #2 rst_n = 1'b0;
        #1 check("at the reset's assertion");
        repeat (4) @(negedge clk_ctl) check("in reset");
        rst_n = 1'b1;
        repeat (40) @(negedge clk_ctl) check("after release");
        swing_lo = 1'b0;
        repeat (40) @(negedge clk_ctl) check("with the swing in its window");
        $display("reset_tb: checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule

`default_nettype wire
