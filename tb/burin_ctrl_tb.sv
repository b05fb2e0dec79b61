// burin controller testbench

`timescale 1ns / 1ps

module burin_ctrl_tb;

    localparam real HALF_NS  = 1.0e9 / 300.0;   // half of a 150 Hz cycle
    localparam real TBF_NS   = 5760.0;          // one-shot width
    localparam real PEAK_NS  = 20000.0;         // PD fires after the VP peak

    logic       rst_n = 1'b1, test = 1'b0, tsel = 1'b0;
    logic [1:0] fs = 2'b10;
    logic       zc = 1'b0, vp_hi = 1'b0, vn_hi = 1'b1, vbf = 1'b0, vpd = 1'b0;
    wire        skip, vmp, sh, pd_en, load_en, tb_en, tb_sel;

    integer failures = 0;
    integer unknown_outputs = 0;
    integer samples = 0;
    integer flips = 0;
    integer resets = 0;
    integer vp_high_flips = 0;
    logic   skip_at_start;
    logic   pd_missing = 1'b0;
    realtime pd_rise_time = 0.0;

    burin_ctrl dut (.*);

    task automatic check(input logic condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ns: %s", $realtime, what);
        end
    endtask

    task automatic check_known(input string when_text);
        if ((^{skip, vmp, sh, pd_en, load_en, tb_en, tb_sel}) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN at %0t ns (%s): %b skip=%b vmp=%b sh=%b pd_en=%b load_en=%b tb_en=%b tb_sel=%b",
                     $realtime, when_text, {skip, vmp, sh, pd_en, load_en, tb_en, tb_sel}, skip, vmp, sh, pd_en, load_en, tb_en, tb_sel);
        end
    endtask

    // One-shot as the FPG makes it: latch skip at the start, flip or reset Cp for TBF
    task automatic one_shot;
        skip_at_start = skip;
        vbf = 1'b1;
        #(TBF_NS / 2.0);
        check(skip == skip_at_start, "skip changed while vbf was high");
        #(TBF_NS / 2.0);
        if (!skip_at_start) begin
            flips++;
            if (vp_hi) vp_high_flips++;
            {vp_hi, vn_hi} = {vn_hi, vp_hi};
        end else begin
            resets++;
            vp_hi = 1'b0;
            vn_hi = 1'b0;
        end
        vbf = 1'b0;
        #1;
        if (skip_at_start) begin
            check(vmp && sh, "no sampling window after a Cp reset");
            check(!load_en, "load enabled inside the sampling window");
            check(pd_en, "PD off at the start of the window");
            check($realtime - pd_rise_time > HALF_NS * 0.9, "PD enabled less than half a cycle before the window");
        end
    endtask

    // Vibration: a zc ends each half cycle; a window ends at the PD peak instead
    task automatic half_cycle;
        if (vmp) begin
            #(HALF_NS - TBF_NS + PEAK_NS);
            vp_hi = 1'b1;
            if (!pd_missing) begin
                vpd = 1'b1;
                #50;
                check(!vmp && !sh, "window still open after vpd");
                check(!pd_en, "PD still on after vpd");
                samples++;
                #100;
                vpd = 1'b0;
            end
            #1000;
            one_shot();
            #(HALF_NS - PEAK_NS - 1150 - TBF_NS);
        end else begin
            #(HALF_NS - TBF_NS);
            zc = 1'b1;
            one_shot();
            zc = 1'b0;
        end
    endtask

    always @(posedge pd_en) pd_rise_time = $realtime;

    task automatic run_cycles(input integer count);
        repeat (2 * count) half_cycle();
    endtask

    task automatic apply_reset;
        rst_n = 1'b0;
        #100;
        check_known("in reset");
        check(!skip && !vmp && !sh && !pd_en && !load_en, "outputs active in reset");
        rst_n = 1'b1;
        #100;
        check_known("after reset");
    endtask

    initial begin
        // test mode: a sample every cycle
        $display("test mode");
        test = 1'b1;
        apply_reset();
        check(tb_en, "test buffer off in test mode");
        run_cycles(10);
        $display("  %0d samples in 10 cycles", samples);
        check(samples >= 8, "test mode sampled less than once a cycle");
        check(load_en, "load not enabled after valid samples");

        // normal mode, each fMP setting
        for (int code = 0; code < 4; code++) begin
            int expected;
            expected = 16 << code;
            test = 1'b0;
            fs = code[1:0];
            apply_reset();
            check(!tb_en, "test buffer on in normal mode");
            samples = 0;
            vp_high_flips = 0;
            run_cycles(2 * expected + 4);
            $display("  FS %0d: %0d samples in %0d cycles", code, samples, 2 * expected + 4);
            check(samples == 2, $sformatf("fs=%0d gave %0d samples in %0d cycles", code, samples, 2 * expected + 4));
            check_known("normal mode");
        end

        // reset in the middle of a window, then test mode again
        $display("reset inside a window");
        test = 1'b1;
        apply_reset();
        run_cycles(1);
        #(HALF_NS / 2.0);
        apply_reset();
        check(!load_en, "load enabled before a sample after reset");
        samples = 0;
        run_cycles(4);
        check(samples >= 2, "no sample after a reset inside a window");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Flag every unknown output after the first reset
    always @(skip, vmp, sh, pd_en, load_en, tb_en, tb_sel)
        if ($realtime > 200) check_known("output change");

endmodule
