// burin controller testbench

`timescale 1ns / 1ps

module burin_ctrl_tb;

    localparam real HALF_NS   = 1.0e9 / 300.0;   // half of a 150 Hz cycle
    localparam real CYCLE_NS  = 2.0 * HALF_NS;
    localparam real TBF_NS    = 5760.0;          // one-shot width
    localparam real WEND_NS   = 1000.0;          // FPG delay after a window
    localparam real DIP_NS    = 200.0;           // SH1 joins the tap to M and pulls the PD output under vfire
    localparam real DECIDE_NS = 1000.0;          // arm comparator finds the output above its threshold
    localparam real RECOVER_NS = 3000.0;         // tap release lifts the output back over vfire
    localparam real RISE_NS   = 50000.0;         // slope of the tap after the Cp reset reaches the arm threshold
    localparam real PEAK_NS   = 20000.0;         // PD fires after the VP peak
    localparam real LIMIT_NS  = 10.0e9;

    // Both resets are low from time zero, as in a bench started from its operating point.
    logic       por_n = 1'b0, rst_n = 1'b0, test = 1'b1, tsel = 1'b0;
    logic [1:0] fs = 2'b10;
    logic       zc = 1'b1, vp_hi = 1'b0, vn_hi = 1'b1, tdone = 1'b0, wend = 1'b1, arm = 1'b1, fire = 1'b1;
    wire        vbf, skip, vmp, sh, pd_en, load_en, tb_en, tb_sel, vpd;

    integer failures = 0;
    integer unknown_outputs = 0;

    burin_ctrl_sim dut (.*);

    // A second controller starts as the whole-circuit benches do, with POR_N already high at time zero.
    logic por_n_high = 1'b1;
    wire  vbf_2, skip_2, vmp_2, sh_2, pd_en_2, load_en_2, tb_en_2, tb_sel_2, vpd_2;

    burin_ctrl_sim bench_start (
        .por_n(por_n_high), .rst_n, .test, .tsel, .fs, .zc, .vp_hi, .vn_hi, .tdone, .wend, .arm, .fire,
        .vbf(vbf_2), .skip(skip_2), .vmp(vmp_2), .sh(sh_2), .pd_en(pd_en_2), .load_en(load_en_2),
        .tb_en(tb_en_2), .tb_sel(tb_sel_2), .vpd(vpd_2)
    );

    // count failures and unknown outputs
    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    task automatic check_known(input string when_text);
        if ((^{vbf, skip, vmp, sh, pd_en, load_en, tb_en, tb_sel, vpd}) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN at %0.3f us (%s): vbf %b skip %b vmp %b sh %b pd_en %b load_en %b tb_en %b tb_sel %b vpd %b",
                     $realtime / 1000.0, when_text, vbf, skip, vmp, sh, pd_en, load_en, tb_en, tb_sel, vpd);
        end
    endtask

    task automatic check_reset_values(input string when_text);
        check_known(when_text);
        check(!vbf && !skip && !vmp && !sh && !pd_en && !load_en && !vpd,
              {"outputs not at their reset values ", when_text});
        check(tb_en == test && tb_sel == tsel, {"test buffer controls do not follow the pins ", when_text});
    endtask

    task automatic check_known_bench_start(input string when_text);
        if ((^{vbf_2, skip_2, vmp_2, sh_2, pd_en_2, load_en_2, tb_en_2, tb_sel_2, vpd_2}) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN at %0.3f us (%s, POR_N high from time zero): vbf %b skip %b vmp %b sh %b pd_en %b load_en %b tb_en %b tb_sel %b vpd %b",
                     $realtime / 1000.0, when_text, vbf_2, skip_2, vmp_2, sh_2, pd_en_2, load_en_2, tb_en_2, tb_sel_2, vpd_2);
        end
    endtask

    // Flag every unknown output once the simulation top has pulsed the resets
    always @(vbf, skip, vmp, sh, pd_en, load_en, tb_en, tb_sel, vpd)
        if ($realtime >= 2.0) check_known("output change");

    always @(vbf_2, skip_2, vmp_2, sh_2, pd_en_2, load_en_2, tb_en_2, tb_sel_2, vpd_2)
        if ($realtime >= 2.0) check_known_bench_start("output change");

    // track the expected sequence
    logic    flip_pending_ref = 1'b0;
    logic    valid_ref = 1'b0;
    realtime cause_time = -1.0;
    logic    cause_wend = 1'b0;
    integer  starts = 0, starts_by_zc = 0, starts_by_wend = 0;

    always @(negedge rst_n or negedge por_n) begin
        flip_pending_ref = 1'b0;
        valid_ref        = 1'b0;
    end

    // time the one-shot as the FPG does, tdone gated by vbf
    always @(posedge vbf) begin : timer
        #(TBF_NS) tdone = 1'b1;
    end

    always @(negedge vbf) begin
        disable timer;
        #3 tdone = 1'b0;
    end

    // flip the terminals, or ground both at a Cp reset
    realtime vbf_rise_time = 0.0;
    logic    vp_at_vbf, skip_latched = 1'b0, started_by_wend = 1'b0;
    integer  flips = 0, cp_resets = 0;

    always @(posedge vbf) if ($realtime >= 2.0) begin
        vbf_rise_time   = $realtime;
        vp_at_vbf       = vp_hi;
        started_by_wend = cause_wend;
        starts++;
        check(cause_time == $realtime, "one-shot without a zc or wend cause");
        #2 skip_latched = skip;
    end

    always @(negedge vbf) if ($realtime >= 2.0 && por_n) begin
        check($realtime - vbf_rise_time >= TBF_NS - 1.0,
              $sformatf("one-shot cut after %0.3f us", ($realtime - vbf_rise_time) / 1000.0));
        check(skip == skip_latched, "skip at the end of the one-shot differs from its copy at the start");
        if (!skip_latched) begin
            flips++;
            {vp_hi, vn_hi} = {vn_hi, vp_hi};
        end else begin
            cp_resets++;
            vp_hi = 1'b0;
            vn_hi = 1'b0;
        end
    end

    // hold skip through each one-shot
    // The check waits 1 ps, because skip and vbf change in the same time step at a start.
    realtime skip_change_time;

    always @(skip) if ($realtime >= 2.0 && por_n) begin
        skip_change_time = $realtime;
        #0.001;
        if (vbf === 1'b1 && vbf_rise_time != skip_change_time) check(1'b0, "skip changed while vbf was high");
    end

    // delay wend 1 us after each window
    task automatic raise_wend;
        logic expected;
        if (wend) return;
        expected = por_n && flip_pending_ref && !vbf;
        if (expected) begin
            cause_time = $realtime;
            cause_wend = 1'b1;
            flip_pending_ref = 1'b0;
            starts_by_wend++;
        end
        wend = 1'b1;
        #1;
        check(vbf === expected && (!expected || vbf_rise_time == cause_time),
              expected ? "no flip on wend after a window that ended on vpd" : "one-shot on wend without a vpd");
        if (expected) check(!pd_en && !vpd, "PD still on once the flip at the peak started");
    endtask

    always @(negedge vmp) begin : wend_delay
        #(WEND_NS) raise_wend();
    end

    always @(posedge vmp) begin
        disable wend_delay;
        #2 wend = 1'b0;
    end

    // run the PD comparators around the peak
    // sh enables the comparators, which hold arm and fire high while disabled. As sh rises, the PD output dips
    // under vfire and arm falls once decided. The output then comes back over vfire in every other window, and
    // in the others (a held sample on M at 85 C) fire stays low until the peak.
    event peak;
    logic fire_recovers = 1'b0;

    always @(posedge sh) begin : pd_enable
        fire_recovers = ~fire_recovers;
        #(DIP_NS) fire = 1'b0;
        #(DECIDE_NS - DIP_NS) arm = 1'b0;
        #(RECOVER_NS - DECIDE_NS) if (fire_recovers) fire = 1'b1;
    end

    always @(posedge sh) begin : pd_rise
        #(RISE_NS);
        fire = 1'b0;
        #100 arm = 1'b1;
    end

    always @(peak) begin : pd_peak
        #(PEAK_NS - 5000.0);
        if (sh) arm = 1'b0;
        #5000;
        if (sh) fire = 1'b1;
    end

    always @(negedge sh) begin
        disable pd_enable;
        disable pd_rise;
        disable pd_peak;
        arm  = 1'b1;
        fire = 1'b1;
    end

    // check windows and samples
    realtime pd_rise_time = 0.0;
    realtime window_times[0:7];
    integer  windows = 0, samples = 0;

    always @(posedge pd_en) pd_rise_time = $realtime;

    always @(posedge vmp) begin
        window_times[windows % 8] = $realtime;
        windows++;
        check(pd_en && $realtime - pd_rise_time > 0.9 * HALF_NS, "PD enabled less than half a cycle before the window");
        #1 check(!load_en, "load enabled at the start of a window");
    end

    realtime window_end_time = -1.0;

    always @(negedge vmp) begin
        window_end_time = $realtime;
        if ($realtime >= 2.0 && vpd === 1'b1) begin
            flip_pending_ref = 1'b1;
            valid_ref        = 1'b1;
            samples++;
        end
    end

    // end a window with every vpd
    always @(posedge vpd) begin : vpd_check
        realtime rise_time;
        rise_time = $realtime;
        #0.001 check(window_end_time == rise_time, "vpd outside a window");
    end

    always @(posedge load_en) begin
        #1 check(valid_ref, "load enabled before a valid sample");
        check(!vmp, "load enabled inside a window");
    end

    // vibrate: a current zero ends each half cycle, and conduction starts halfway through the next
    logic vibrating = 1'b0;
    logic charging_vp = 1'b1;

    task automatic raise_zc;
        logic expected;
        if (zc) return;
        expected = rst_n && por_n && wend && !vmp && !vbf && !flip_pending_ref;
        if (expected) begin
            cause_time = $realtime;
            cause_wend = 1'b0;
            starts_by_zc++;
        end
        zc = 1'b1;
        #1;
        check(vbf === expected && (!expected || vbf_rise_time == cause_time),
              expected ? "no one-shot on a zc that should start one" : "one-shot on a zc that must be ignored");
    endtask

    task automatic current_zero;
        charging_vp = ~charging_vp;
        if (vmp) ->peak;
        else     raise_zc();
    endtask

    // The NVC is off in a window, so nothing conducts and zc stays high.
    task automatic conduction;
        vp_hi = charging_vp;
        vn_hi = ~charging_vp;
        if (!vmp) zc = 1'b0;
    endtask

    always begin
        wait (vibrating);
        #(HALF_NS / 2.0) conduction();
        #(HALF_NS / 2.0) current_zero();
    end

    // wait for the events of a case
    task automatic run_cycles(input integer count);
        #(count * CYCLE_NS);
    endtask

    task automatic wait_start(input logic want_skip, input logic by_wend);
        do begin
            @(posedge vbf);
            #3;
        end while (skip_latched !== want_skip || started_by_wend !== by_wend);
    endtask

    // The first sample must follow the first VP-high zc: flips until one starts with VP high, then a Cp reset.
    task automatic expect_first_sample(input string cause);
        integer count_before = samples;
        do begin
            @(posedge vbf);
            #3;
            check(!skip_latched, {"Cp reset before the first VP-high zc after ", cause});
        end while (!vp_at_vbf);
        @(posedge vbf);
        #3;
        check(skip_latched, {"first sample does not follow the first VP-high zc after ", cause});
        @(negedge vmp);
        #1;
        check(samples == count_before + 1 && load_en, {"first sample after ", cause, " not valid"});
        $display("  first sample after %s at %0.3f ms", cause, $realtime / 1.0e6);
    endtask

    task automatic pulse_reset(input real length_ns);
        rst_n = 1'b0;
        #10 check_known("in reset");
        check(!vmp && !sh && !pd_en && !load_en && !vpd, "sequence outputs active in reset");
        #(length_ns - 10.0) rst_n = 1'b1;
    endtask

    // RST_N falls inside a running one-shot, which must still end on its timer with its skip copy
    task automatic reset_inside(input logic want_skip, input logic by_wend, input real delay_ns, input string what);
        realtime started, ended;
        logic    copy;
        wait_start(want_skip, by_wend);
        started = vbf_rise_time;
        copy    = skip;
        #(delay_ns - 3.0) rst_n = 1'b0;
        #1 check(vbf && skip == copy, {"RST_N changed vbf or skip inside ", what});
        @(negedge vbf);
        ended = $realtime;
        check(skip == copy, {"skip copy changed at the end of ", what});
        #10;
        check(!vmp && !pd_en && !load_en, {"sequence active after RST_N inside ", what});
        $display("  RST_N falls %0.1f us into %s: vbf lasts %0.3f us, skip held at %b, no window after",
                 delay_ns / 1000.0, what, (ended - started) / 1000.0, copy);
        #(50000.0) rst_n = 1'b1;
    endtask

    initial begin
        // reset from time zero
        $display("reset from time zero, both resets low");
        #10 check_reset_values("after the power-on pulse");
        #990 por_n = 1'b1;
        #10 check_reset_values("after POR_N rises");
        #990 rst_n = 1'b1;
        #10 check_reset_values("after RST_N rises");
        check_known_bench_start("after RST_N rises");
        $display("  %0d unknown outputs after the first reset edge", unknown_outputs);

        // test mode: a sample every cycle
        $display("test mode");
        vibrating = 1'b1;
        expect_first_sample("reset");
        #(HALF_NS / 2.0) samples = 0;
        run_cycles(10);
        $display("  %0d samples in 10 cycles", samples);
        check(samples == 10, "test mode does not sample every cycle");

        // zc inside windows
        $display("zc inside windows");
        repeat (2) begin : zc_in_window
            integer count_before;
            @(posedge vmp);
            count_before = starts;
            #(HALF_NS / 4.0) zc = 1'b0;
            #1000 raise_zc();
            check(starts == count_before && vmp, "one-shot on a zc inside a window");
        end

        // wend without a window that ended on vpd
        $display("wend edges without a peak");
        begin : wend_alone
            integer count_before;
            do @(negedge vbf); while (skip_latched);
            #(HALF_NS / 4.0);
            count_before = starts;
            wend = 1'b0;
            #500 raise_wend();
            check(starts == count_before, "one-shot on a wend edge without a peak");
        end

        // RST_N inside one-shots and a window
        $display("RST_N inside one-shots and windows");
        reset_inside(1'b1, 1'b0, 900.0, "a Cp reset");
        expect_first_sample("RST_N inside a Cp reset");
        reset_inside(1'b0, 1'b1, 2900.0, "the flip at the peak");
        expect_first_sample("RST_N inside the flip at the peak");
        begin : reset_in_window
            integer count_before;
            @(posedge vmp);
            #(HALF_NS / 3.0) rst_n = 1'b0;
            #1 check(!vmp && !sh && !pd_en && !load_en, "window or PD still on after RST_N");
            count_before = starts;
            #(2.0 * WEND_NS);
            check(wend && starts == count_before, "one-shot on wend after a window that RST_N ended");
            $display("  RST_N inside a window closes it, and wend then starts nothing");
            #(50000.0) rst_n = 1'b1;
            expect_first_sample("RST_N inside a window");
        end

        // RST_N held low: the rectifier runs without flips
        $display("RST_N low for 4 cycles");
        begin : reset_held
            integer count_before;
            count_before = starts;
            rst_n = 1'b0;
            run_cycles(4);
            check(starts == count_before, "one-shot while RST_N is low");
            rst_n = 1'b1;
            expect_first_sample("RST_N held low");
        end

        // each fMP setting
        test = 1'b0;
        for (int code = 0; code < 4; code++) begin : each_fs
            real expected, first, second;
            integer index;
            fs = code[1:0];
            $display("normal mode, FS %0d", code);
            pulse_reset(20000.0);
            check(!tb_en, "test buffer on in normal mode");
            expect_first_sample("reset");
            index = windows;
            expected = 16 << code;
            wait (windows == index + 2);
            first  = (window_times[(index) % 8] - window_times[(index - 1) % 8]) / CYCLE_NS;
            second = (window_times[(index + 1) % 8] - window_times[index % 8]) / CYCLE_NS;
            $display("  samples %0.2f and %0.2f cycles apart", first, second);
            check(first > expected - 0.1 && first < expected + 0.1 && second > expected - 0.1 && second < expected + 0.1,
                  $sformatf("FS %0d samples %0.2f and %0.2f cycles apart, not %0.0f", code, first, second, expected));
        end

        // a flip on zc comes only in normal mode
        $display("RST_N inside a flip, normal mode");
        reset_inside(1'b0, 1'b0, 2900.0, "a flip");
        expect_first_sample("RST_N inside a flip");

        // TEST entry from 1/128, just after a sample
        $display("TEST entry");
        run_cycles(3);
        #(HALF_NS / 4.0) test = 1'b1;
        tsel = 1'b1;
        #1 check(tb_en && tb_sel, "test buffer controls do not follow TEST and TSEL");
        expect_first_sample("TEST entry");
        tsel = 1'b0;

        // power-on reset cuts everything, the one-shot included
        $display("power-on reset inside a Cp reset");
        wait_start(1'b1, 1'b0);
        #2000 por_n = 1'b0;
        #1 check_reset_values("in power-on reset");
        #20000 por_n = 1'b1;
        expect_first_sample("power-on reset");

        // totals
        run_cycles(2);
        $display("one-shots: %0d started, %0d by zc, %0d by wend, %0d flips, %0d Cp resets",
                 starts, starts_by_zc, starts_by_wend, flips, cp_resets);
        check(starts == starts_by_zc + starts_by_wend, "one-shots without a cause");
        finish_run();
    end

    task automatic finish_run;
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    endtask

    initial begin
        #(LIMIT_NS);
        check(1'b0, "testbench did not finish in its time limit");
        finish_run();
    end

endmodule
