// burin MPPT controller

`timescale 1ns / 1ps

module burin_ctrl (
    input  logic       rst_n,
    input  logic       test,
    input  logic       tsel,
    input  logic [1:0] fs,
    input  logic       zc,
    input  logic       vp_hi,
    input  logic       vn_hi,
    input  logic       vbf,
    input  logic       vpd,
    output logic       skip,
    output logic       vmp,
    output logic       sh,
    output logic       pd_en,
    output logic       load_en,
    output logic       tb_en,
    output logic       tb_sel
);

    logic       vp_at_start;
    logic [6:0] cycles;
    logic       due;
    logic       start_toggle, done_toggle;
    logic       arm_toggle, disarm_toggle;
    logic       sampling;
    logic       valid;

    // Each sampling window and each PD enable runs from a vbf falling edge to a vpd rising edge. A toggle in
    // each domain, compared by XOR, gives a set-reset flag with no asynchronous clear racing a clock.
    assign sampling = start_toggle ^ done_toggle;
    assign vmp      = sampling;
    assign sh       = sampling;
    assign pd_en    = arm_toggle ^ disarm_toggle;
    assign load_en  = valid & ~sampling;
    assign tb_en    = test;
    assign tb_sel   = tsel;

    // fMP divider: 1/16, 1/32, 1/64, 1/128
    always_comb begin
        case (fs)
            2'b00:   due = cycles >= 7'd15;
            2'b01:   due = cycles >= 7'd31;
            2'b10:   due = cycles >= 7'd63;
            default: due = cycles == 7'd127;
        endcase
        if (test) due = 1'b1;
    end

    // Polarity at the start of each one-shot
    always_ff @(posedge vbf or negedge rst_n)
        if (!rst_n) vp_at_start <= 1'b0;
        else        vp_at_start <= vp_hi;

    // skip changes only after a one-shot, so the FPG latch never races it
    always_ff @(negedge vbf or negedge rst_n)
        if (!rst_n) begin
            skip         <= 1'b0;
            cycles       <= 7'd0;
            start_toggle <= 1'b0;
            arm_toggle   <= 1'b0;
        end else if (skip) begin
            skip         <= 1'b0;
            start_toggle <= ~start_toggle ^ sampling;
        end else if (vp_at_start && !sampling) begin
            if (due) begin
                skip       <= 1'b1;
                cycles     <= 7'd0;
                arm_toggle <= ~arm_toggle ^ pd_en;
            end else begin
                cycles <= cycles + 7'd1;
            end
        end

    // Peak found: end the window and trust H
    always_ff @(posedge vpd or negedge rst_n)
        if (!rst_n) begin
            done_toggle   <= 1'b0;
            disarm_toggle <= 1'b0;
            valid         <= 1'b0;
        end else if (sampling) begin
            done_toggle   <= ~done_toggle;
            disarm_toggle <= disarm_toggle ^ pd_en;
            valid         <= 1'b1;
        end

endmodule
