// SAR controller of the lerbridgeadc bridge-to-digital converter.
//
// A conversion starts when PD falls (or RST_N is released with PD low) and runs a fixed
// schedule of clock cycles: wake, one sample cycle that gates the one-shot, a long prepare
// phase in which the buffer settles V_DAC, connect, eleven redundant bit decisions and done.
// PD high aborts at once and holds every analog control in its power-down state, while the
// last DATA stays readable and DONE is cleared until the next result.
`timescale 1ns / 1ps

module bdc_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        cal,
    input  logic [4:0]  msel,
    input  logic [9:0]  b_os,
    input  logic        cmp,        // 1 when the DAC side is above the input

    output logic [9:0]  data,
    output logic        done,

    output logic        bias_en,
    output logic        pre,
    output logic        share,
    output logic        ota_en,
    output logic        trig,
    output logic        purge,
    output logic        zrst,
    output logic        conn,
    output logic        cal_sw,
    output logic        cmp_clk,
    output logic [30:0] sel,
    output logic [30:0] m,
    output logic [10:0] bits
);

    // schedule, in cycles after the reset synchroniser releases (cycle 0 is power-down)
    localparam int WakeStart    = 1;
    localparam int LiftCycle    = 4;
    localparam int SampleCycle  = 5;
    localparam int PrepareStart = 6;
    localparam int ConnectCycle = 42;
    localparam int BitsStart    = 43;
    localparam int BitsEnd      = 53;
    localparam int DoneCycle    = 54;
    localparam int GroundCycle  = 55;
    localparam int IdleCycle    = 56;

    // The N side of the DAC takes the complement of these bits, so X is purged with a code worth
    // 544 LSB on both sides; the start code then sets the first trial, 512, against that midpoint.
    localparam logic [10:0] PurgeCode = 11'b100_0010_0000;
    localparam logic [10:0] StartCode = 11'b100_0000_0000;

    // abort and restart
    logic       abort_n;
    logic [1:0] release_sync;
    logic       run_n;

    assign abort_n = rst_n & ~pd;

    always_ff @(posedge clk or negedge abort_n)
        if (!abort_n) release_sync <= 2'b00;
        else          release_sync <= {release_sync[0], 1'b1};

    assign run_n = release_sync[1];

    // settings taken while the converter waits
    logic [4:0] range_q;
    logic       cal_q;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            range_q <= 5'd31;
            cal_q   <= 1'b0;
        end else if (!run_n) begin
            range_q <= (msel < 5'd12) ? 5'd12 : msel;
            cal_q   <= cal;
        end

    // Unary cells lifted to V_DAC before the input is connected. Each count puts the
    // comparator's common mode nearest 0.3 V at 3.15 V of excitation, from the real C_X
    // (44.3 C_u a selected cell, 40 C_u of binary array and wiring), so it stays between
    // 0.2 V and 0.41 V for 2.8 V to 3.5 V at every range. One cell moves it by up to 0.2 V.
    function automatic logic [4:0] lifted(input logic [4:0] range);
        case (range)
            5'd12:   lifted = 5'd9;
            5'd13:   lifted = 5'd9;
            5'd14:   lifted = 5'd10;
            5'd15:   lifted = 5'd11;
            5'd16:   lifted = 5'd11;
            5'd17:   lifted = 5'd12;
            5'd18:   lifted = 5'd13;
            5'd19:   lifted = 5'd13;
            5'd20:   lifted = 5'd14;
            5'd21:   lifted = 5'd15;
            5'd22:   lifted = 5'd15;
            5'd23:   lifted = 5'd16;
            5'd24:   lifted = 5'd17;
            5'd25:   lifted = 5'd17;
            5'd26:   lifted = 5'd18;
            5'd27:   lifted = 5'd19;
            5'd28:   lifted = 5'd19;
            5'd29:   lifted = 5'd20;
            5'd30:   lifted = 5'd21;
            5'd31:   lifted = 5'd21;
            default: lifted = 5'd9;
        endcase
    endfunction

    function automatic logic [30:0] thermometer(input logic [4:0] count);
        for (int i = 0; i < 31; i++) thermometer[i] = (i < count);
    endfunction

    // cycle counter
    logic [5:0] cycle, cycle_next;

    assign cycle_next = (cycle == IdleCycle) ? cycle : cycle + 6'd1;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) cycle <= 6'd0;
        else        cycle <= cycle_next;

    function automatic logic spans(input logic [5:0] first, input logic [5:0] last);
        spans = (cycle_next >= first) && (cycle_next <= last);
    endfunction

    // successive approximation; the decision of bit cycle n is taken at its closing edge
    logic        deciding;
    logic [3:0]  bit_index;
    logic [10:0] trial, trial_next;

    assign deciding  = (cycle >= BitsStart) && (cycle <= BitsEnd);
    assign bit_index = 4'(BitsEnd - cycle);

    always_comb begin
        trial_next = trial;
        if (deciding) begin
            if (cmp) trial_next[bit_index] = 1'b0;
            if (bit_index != 0) trial_next[bit_index - 1] = 1'b1;
        end
    end

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) trial <= StartCode;
        else        trial <= trial_next;

    // weights 512 256 128 64 64 32 16 8 4 2 1
    function automatic logic [10:0] weigh(input logic [10:0] code);
        weigh = {code[10], 9'd0} + {code[9], 8'd0} + {code[8], 7'd0} + {code[7], 6'd0}
              + {code[6], 6'd0} + {code[5], 5'd0} + {code[4], 4'd0} + {code[3], 3'd0}
              + {code[2], 2'd0} + {code[1], 1'd0} + 11'(code[0]);
    endfunction

    // raw - 32 - (B_OS - 512), clamped to 0 .. 1023
    logic signed [12:0] corrected;

    assign corrected = $signed({2'b00, weigh(trial_next)}) + 13'sd480 - $signed({3'b000, b_os});

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) data <= 10'd0;
        else if (run_n && cycle == BitsEnd)
            data <= (corrected < 0) ? 10'd0 : (corrected > 1023) ? 10'd1023 : corrected[9:0];

    // DONE is cleared asynchronously by PD, so a host polling right after
    // PD falls never sees the previous result as new
    always_ff @(posedge clk or negedge abort_n)
        if (!abort_n) done <= 1'b0;
        else if (run_n && cycle == BitsEnd) done <= 1'b1;

    // analog controls, registered for the cycle they apply to
    logic bits_en;
    logic sel_en;
    logic m_en;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            bias_en <= 1'b0;
            pre     <= 1'b1;
            share   <= 1'b0;
            ota_en  <= 1'b0;
            trig    <= 1'b0;
            purge   <= 1'b1;
            zrst    <= 1'b1;
            conn    <= 1'b0;
            cal_sw  <= 1'b0;
            bits_en <= 1'b0;
            sel_en  <= 1'b0;
            m_en    <= 1'b0;
            bits    <= '0;
        end else begin
            bias_en <= spans(WakeStart, BitsEnd);
            pre     <= !spans(PrepareStart, BitsEnd);
            share   <= spans(PrepareStart, BitsEnd);
            ota_en  <= spans(PrepareStart, BitsEnd);
            trig    <= spans(SampleCycle, SampleCycle);
            purge   <= !spans(LiftCycle - 1, DoneCycle);
            zrst    <= !spans(ConnectCycle, DoneCycle);
            conn    <= spans(BitsStart, BitsEnd);
            cal_sw  <= cal_q && spans(WakeStart, DoneCycle);
            bits_en <= spans(BitsStart, BitsEnd);
            sel_en  <= spans(WakeStart, GroundCycle);
            m_en    <= spans(LiftCycle, GroundCycle);
            bits    <= spans(WakeStart, LiftCycle - 1) ? PurgeCode
                     : !spans(LiftCycle, GroundCycle) ? '0
                     : (cycle_next <= BitsStart) ? StartCode : trial_next;
        end

    // Range and lift lines gated by one register each. range_q only loads while the converter
    // waits with both enables low, so these outputs switch only with their enable.
    assign sel = sel_en ? thermometer(range_q) : '0;
    assign m   = m_en ? thermometer(lifted(range_q)) : '0;

    // comparator evaluates in the low half of each bit cycle and is reset at the
    // rising edge that samples its latched decision
    assign cmp_clk = bits_en & ~clk;

endmodule
