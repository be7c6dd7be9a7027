`default_nettype none

module ctrl_regs (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [3:0] addr,
    input  wire [7:0] wdata,
    input  wire       we,
    output logic [7:0] rdata,

    // fields
    output logic       enable,
    output logic [1:0] mode,
    output logic       relock,
    output logic [2:0] band_preset,
    output logic [2:0] coarse_preset,
    output logic [6:0] fine_preset,
    output logic       track_current,
    output logic       track_prop,
    output logic       ftl_fine,
    output logic [1:0] nudge_codes,
    output logic [5:0] gate_period,
    output logic [3:0] lock_windows,
    output logic [4:0] run_limit,
    output logic       clear_lol,
    output logic [5:0] amp_reset,
    output logic [1:0] amp_dwell,

    // results
    input  wire [2:0] band,
    input  wire [2:0] coarse,
    input  wire [6:0] fine,
    input  wire [5:0] amp_code,
    input  wire [3:0] state,
    input  wire       lol,
    input  wire [2:0] cause
);

    localparam logic [3:0] CTRL = 4'd0, BAND = 4'd1, TRIM = 4'd2, PUMP = 4'd3,
                           GATE = 4'd4, LOCK = 4'd5, STATUS = 4'd6, ID = 4'd7, AMP = 4'd8;
    localparam logic [7:0] VERSION = 8'h13;
    localparam logic [5:0] AMP_RESET = 6'd7;

    logic [4:0] pump_bits;
    logic [5:0] gate_bits;
    logic [7:0] lock_bits;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b1;
            mode          <= 2'd0;
            relock        <= 1'b0;
            clear_lol     <= 1'b0;
            band_preset   <= 3'd4;
            coarse_preset <= 3'd3;
            fine_preset   <= 7'd64;
            pump_bits     <= 5'b01111;
            gate_bits     <= 6'd8;
            lock_bits     <= 8'hc4;
            amp_reset     <= AMP_RESET;
            amp_dwell     <= 2'd0;
        end else begin
            relock    <= we && addr == CTRL && wdata[3];
            clear_lol <= we && addr == STATUS && wdata[4];
            if (we) begin
                case (addr)
                    CTRL: begin
                        enable <= wdata[0];
                        mode   <= wdata[2:1];
                    end
                    BAND: begin
                        band_preset   <= wdata[2:0];
                        coarse_preset <= wdata[6:4];
                    end
                    TRIM: fine_preset <= wdata[6:0];
                    PUMP: pump_bits <= wdata[4:0];
                    GATE: gate_bits <= wdata[5:0];
                    LOCK: lock_bits <= wdata;
                    AMP: begin
                        amp_reset <= wdata[5:0];
                        amp_dwell <= wdata[7:6];
                    end
                    default: ;
                endcase
            end
        end
    end

    // K between 8 and 32
    assign gate_period = gate_bits < 6'd8 ? 6'd8 : (gate_bits > 6'd32 ? 6'd32 : gate_bits);
    assign lock_windows = lock_bits[3:0] < 4'd2 ? 4'd2 : lock_bits[3:0];
    assign run_limit = lock_bits[7:4] < 4'd4 ? 5'd4 : {1'b0, lock_bits[7:4]};
    assign track_current = pump_bits[0];
    assign track_prop = pump_bits[1];
    assign ftl_fine = pump_bits[2];
    assign nudge_codes = pump_bits[4:3];

    always_comb begin
        case (addr)
            CTRL:    rdata = {5'b0, mode, enable};
            BAND:    rdata = {1'b0, coarse, 1'b0, band};
            TRIM:    rdata = {1'b0, fine};
            PUMP:    rdata = {3'b0, pump_bits};
            GATE:    rdata = {2'b0, gate_bits};
            LOCK:    rdata = lock_bits;
            STATUS:  rdata = {cause, lol, state};
            ID:      rdata = VERSION;
            AMP:     rdata = {amp_dwell, amp_code};
            default: rdata = 8'h00;
        endcase
    end

endmodule

`default_nettype wire
