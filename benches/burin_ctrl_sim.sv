// burin controller for simulation

`timescale 1ns / 1ps

module burin_ctrl_sim (
    input  logic       por_n,
    input  logic       rst_n,
    input  logic       test,
    input  logic       tsel,
    input  logic [1:0] fs,
    input  logic       zc,
    input  logic       vp_hi,
    input  logic       vn_hi,
    input  logic       tdone,
    input  logic       wend,
    input  logic       arm,
    input  logic       fire,
    output logic       vbf,
    output logic       skip,
    output logic       vmp,
    output logic       sh,
    output logic       pd_en,
    output logic       load_en,
    output logic       tb_en,
    output logic       tb_sel,
    output logic       vpd
);

    logic before_reset = 1'b1;
    logic power_on_reset = 1'b0;
    logic por_n_seen, rst_n_seen;

    // Pulse both resets low from 1 to 2 ns, standing for the power-on reset that the chip went through before
    // the bench's time zero. A reset that is already low at time zero never reaches a register in Icarus.
    // RST_N is held high until the pulse too, so that por_n and rst_n together fall even when the bench
    // starts with RST_N low.
    initial begin
        #1 before_reset = 1'b0;
        power_on_reset = 1'b1;
        #1 power_on_reset = 1'b0;
    end

    assign por_n_seen = ~power_on_reset & (before_reset | por_n);
    assign rst_n_seen = ~power_on_reset & (before_reset | rst_n);

    burin_ctrl ctrl (
        .por_n  (por_n_seen),
        .rst_n  (rst_n_seen),
        .test, .tsel, .fs, .zc, .vp_hi, .vn_hi, .tdone, .wend, .arm, .fire,
        .vbf, .skip, .vmp, .sh, .pd_en, .load_en, .tb_en, .tb_sel, .vpd
    );

endmodule
