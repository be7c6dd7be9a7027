`timescale 1ps/1ps
`default_nettype none

// ctrl for ngspice's d_cosim (Icarus). One input and one output vector, because the
// simulators disagree on the order of separate ports; tb/cosim/ports.py names their bits.
// ctrl starts in FTL from the codes in ctrl_preset.svh, which the loop bench writes into its
// run folder, as .ic starts the analog side.
module ctrl_cosim (
    input  wire [9:0]  in_bits,
    output wire [28:0] out_bits
);

    `include "ctrl_preset.svh"

    localparam logic [3:0] FTL = 4'd6;

    logic       rst_n = 1'b1;
    wire  [7:0] rdata;
    wire  [2:0] band, coarse;
    wire  [6:0] fine;
    wire  [5:0] amp_code;
    wire        en, inj_en, pump_en, track, ifine, prop, pre, lock, lol, cal_fail;

    ctrl dut (
        .clk_ctl(in_bits[9]), .rst_n(rst_n),
        .addr(4'd0), .wdata(8'd0), .we(1'b0), .rdata(rdata),
        .swing_lo(in_bits[8]), .swing_mid(in_bits[7]), .swing_hi(in_bits[6]),
        .dec(in_bits[5]), .dec_prev(in_bits[4]), .win_lo(in_bits[3]), .win_hi(in_bits[2]),
        .vctl_edge(in_bits[1]), .div32(in_bits[0]),
        .en(en), .band(band), .coarse(coarse), .fine(fine), .amp_code(amp_code), .inj_en(inj_en),
        .pump_en(pump_en), .track(track), .ifine(ifine), .prop(prop), .pre(pre), .lock(lock),
        .lol(lol), .cal_fail(cal_fail));

    assign out_bits = {en, band, coarse, fine, amp_code, inj_en, pump_en, track, ifine, prop, pre,
                       lock, lol, cal_fail};

    // A reset pulse of 1 ps clears every flop, and the preset then overwrites the sequencer,
    // the alignment, the gate counter, the GATE register and the amplitude code. The reset synchroniser is set
    // released, or its release two clk_ctl edges later would clear the preset again.
    initial begin
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        #1;
        dut.reset_sync = 2'b11;
        dut.state = FTL;
        dut.state_q = FTL;
        dut.timer = 11'd1;
        dut.band_code = 3'(PRESET_BAND);
        dut.gate_count = 6'(PRESET_GATE_PHASE);
        dut.regs.gate_bits = 6'(PRESET_GATE_PERIOD);
        dut.regs.band_preset = 3'(PRESET_BAND);
        dut.regs.coarse_preset = 3'(PRESET_COARSE);
        dut.regs.fine_preset = 7'(PRESET_FINE);
        dut.align.coarse_code = 3'(PRESET_COARSE);
        dut.align.fine_code = 7'(PRESET_FINE);
        dut.align.average = {7'(PRESET_FINE), 5'b00000};
        dut.align.held = 7'(PRESET_FINE);
        dut.align.fine_mode = 1'b1;
        dut.amp.code = 6'(PRESET_AMP_CODE);
    end

endmodule

`default_nettype wire
