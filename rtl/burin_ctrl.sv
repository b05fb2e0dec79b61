// burin MPPT controller

`timescale 1ns / 1ps

module burin_ctrl (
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

    logic       sequence_rst_n;
    logic       zc_start, wend_start, timer_done, busy;
    logic       skip_zc, skip_wend;
    logic       vp_zc, vp_wend, vp_at_start;
    logic       request;
    logic [6:0] cycles;
    logic       due;
    logic       window_open, window_close, window;
    logic       pd_on, pd_off;
    logic       peak_set, peak_clear, flip_pending;
    logic       valid;
    logic       ready, armed, hit;

    // reset the sequence, never the one-shot, with RST_N
    assign sequence_rst_n = por_n & rst_n;

    // Each flag below is set in one clock domain and cleared in another. It is kept as a pair of toggles
    // compared by XOR, so that no asynchronous clear races a clock and only one flip-flop changes per edge.
    // A reset clears both toggles at once, so the XOR is gated with the reset to hide the skew between them.
    assign busy         = (zc_start ^ wend_start ^ timer_done) & por_n;
    assign skip         = (skip_zc ^ skip_wend) & por_n;
    assign vp_at_start  = vp_zc ^ vp_wend;
    assign window       = (window_open ^ window_close) & sequence_rst_n;
    assign pd_en        = (pd_on ^ pd_off) & sequence_rst_n;
    assign flip_pending = peak_set ^ peak_clear;

    // drive the outputs
    assign vbf     = busy;
    assign vmp     = window;
    assign sh      = window;
    assign vpd     = hit;
    assign load_en = valid & ~window & sequence_rst_n;
    assign tb_en   = test;
    assign tb_sel  = tsel;

    // divide for fMP: 1/16, 1/32, 1/64, 1/128
    // A sample is due at once while H is not trusted, so the first follows reset without a full count.
    always_comb begin
        case (fs)
            2'b00:   due = cycles >= 7'd15;
            2'b01:   due = cycles >= 7'd31;
            2'b10:   due = cycles >= 7'd63;
            default: due = cycles == 7'd127;
        endcase
        if (test || !valid) due = 1'b1;
    end

    // start on zc
    always_ff @(posedge zc or negedge por_n)
        if (!por_n) begin
            zc_start <= 1'b0;
            skip_zc  <= 1'b0;
            vp_zc    <= 1'b0;
        end else if (rst_n && wend && !window && !busy && !flip_pending) begin
            zc_start <= ~zc_start;
            skip_zc  <= request ^ skip_wend;
            vp_zc    <= vp_hi ^ vp_wend;
        end

    // start the flip at the peak, skip copy 0
    always_ff @(posedge wend or negedge por_n)
        if (!por_n) begin
            wend_start <= 1'b0;
            skip_wend  <= 1'b0;
            vp_wend    <= 1'b0;
        end else if (flip_pending && !busy) begin
            wend_start <= ~wend_start;
            skip_wend  <= skip_zc;
            vp_wend    <= vp_hi ^ vp_zc;
        end

    // Turn the PD off at the flip, not at vpd. Its latches clear while pd_en is low, and clearing them at vpd
    // would make vpd a pulse as short as this loop.
    always_ff @(posedge wend or negedge sequence_rst_n)
        if (!sequence_rst_n) begin
            peak_clear <= 1'b0;
            pd_off     <= 1'b0;
        end else if (flip_pending && !busy) begin
            peak_clear <= peak_set;
            pd_off     <= pd_on;
        end

    // end the one-shot on the timer
    always_ff @(posedge tdone or negedge por_n)
        if (!por_n)    timer_done <= 1'b0;
        else if (busy) timer_done <= ~timer_done;

    // step the sequence as each one-shot ends
    // A request cleared by RST_N inside the Cp reset opens no window, because the PD is off.
    always_ff @(posedge tdone or negedge sequence_rst_n)
        if (!sequence_rst_n) begin
            request     <= 1'b0;
            cycles      <= 7'd0;
            window_open <= 1'b0;
            pd_on       <= 1'b0;
        end else if (busy) begin
            if (skip) begin
                if (request) window_open <= ~window_close;
                request <= 1'b0;
            end else if (vp_at_start && !window) begin
                if (due) begin
                    request <= 1'b1;
                    pd_on   <= ~pd_off;
                    cycles  <= 7'd0;
                end else begin
                    cycles <= cycles + 7'd1;
                end
            end
        end

    // latch the PD's ready, armed and hit
    // The PD holds arm and fire high until sh enables its comparators. arm then falls only once its comparator
    // has found the output above the arm threshold, with about 100 mV to spare, so that edge makes ready.
    always_ff @(negedge arm or negedge pd_en)
        if (!pd_en) ready <= 1'b0;
        else        ready <= 1'b1;

    always_ff @(posedge arm or negedge pd_en)
        if (!pd_en)     armed <= 1'b0;
        else if (ready) armed <= 1'b1;

    always_ff @(posedge fire or negedge pd_en)
        if (!pd_en)     hit <= 1'b0;
        else if (armed) hit <= 1'b1;

    // end the window on the peak and trust H
    always_ff @(posedge hit or negedge sequence_rst_n)
        if (!sequence_rst_n) begin
            window_close <= 1'b0;
            peak_set     <= 1'b0;
            valid        <= 1'b0;
        end else if (window) begin
            window_close <= window_open;
            peak_set     <= ~peak_clear;
            valid        <= 1'b1;
        end

endmodule
