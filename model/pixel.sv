`timescale 1ns/1ps

// charges in fC, capacitances in fF (so fC/fF is V), voltages in V, times in ns
module pixel (
    input  logic rst,
    input  logic bline,
    input  logic cdsg,
    input  logic sh,
    input  logic sel,
    input  logic force_gain,
    input  logic close,
    input  logic tp,
    input  real  detector,
    output real  col,
    output logic gcol,
    output real  out,
    output real  a,
    output real  b,
    output logic lg,
    output logic gh
);

    // csa
    real c_h = 4.1;
    real c_l = 16.0;
    real c_p = 4.0;
    real c_inj = 3.0;
    real v_in = 0.9;
    real pedestal = 0.15;
    real tau_out = 28.0;
    real tau_base = 110.0;

    // column bias and threshold
    real v_dd = 3.3;
    real v_pre = 0.9;
    real v_thr_set = 0.7;
    real v_thr_block = 1.0;
    real v_offset = 0.0;

    // cds
    real v_ref = 0.4;
    real g_div = 0.9;
    real g_sf1 = 0.9;
    real b_rest = 1.3;
    real tau_b = 20.0;
    real hold_step = 0.0;

    // readout
    real g_sf2 = 0.85;
    real col_rest = 0.5;
    real tau_col = 5.0;
    real col_fall = 0.005;

    localparam real STEP = 0.1;

    // column volts per fC in each gain
    real hg_v_per_fc;
    real lg_v_per_fc;

    // charge on the IN node since reset, and the charge that pre-charging left on C_L
    real q_in;
    real q_pc;
    real out_baseline;
    real out_clamp;
    real detector_last;
    logic tp_last;
    logic rst_last;
    logic sh_last;

    function automatic real setting(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value)) return value;
        return fallback;
    endfunction

    // one step of a pole towards its target
    function automatic real settle(input real value, input real target, input real tau);
        return target + (value - target) * $exp(-STEP / tau);
    endfunction

    function automatic real threshold();
        return v_pre + v_thr_set + v_offset + (close ? v_thr_block : 0.0);
    endfunction

    initial begin
        c_h = setting("c_h", c_h);
        c_l = setting("c_l", c_l);
        c_p = setting("c_p", c_p);
        c_inj = setting("c_inj", c_inj);
        v_in = setting("v_in", v_in);
        pedestal = setting("pedestal", pedestal);
        tau_out = setting("tau_out", tau_out);
        tau_base = setting("tau_base", tau_base);
        v_dd = setting("v_dd", v_dd);
        v_pre = setting("v_pre", v_pre);
        v_thr_set = setting("v_thr_set", v_thr_set);
        v_thr_block = setting("v_thr_block", v_thr_block);
        v_offset = setting("v_offset", v_offset);
        v_ref = setting("v_ref", v_ref);
        g_div = setting("g_div", g_div);
        g_sf1 = setting("g_sf1", g_sf1);
        b_rest = setting("b_rest", b_rest);
        tau_b = setting("tau_b", tau_b);
        hold_step = setting("hold_step", hold_step);
        g_sf2 = setting("g_sf2", g_sf2);
        col_rest = setting("col_rest", col_rest);
        tau_col = setting("tau_col", tau_col);
        col_fall = setting("col_fall", col_fall);

        hg_v_per_fc = g_div * g_sf1 * g_sf2 / c_h;
        lg_v_per_fc = g_div * g_sf1 * g_sf2 / (c_h + c_l);

        q_in = 0.0;
        q_pc = 0.0;
        out = v_in;
        out_baseline = v_in;
        out_clamp = v_in;
        a = v_ref;
        b = b_rest;
        col = 0.0;
        lg = 1'b0;
        gh = 1'b0;
        detector_last = 0.0;
        tp_last = 1'b0;
        rst_last = 1'b0;
        sh_last = 1'b0;
    end

    assign gcol = !(sel && gh);

    always begin
        #(STEP);

        // detector and test pulse into IN; a falling TP gives signal charge
        q_in = q_in + (detector - detector_last);
        detector_last = detector;
        if (tp != tp_last) q_in = q_in - c_inj * v_dd * (tp ? 1.0 : -1.0);
        tp_last = tp;

        // reset release leaves the switch's charge on IN, the pedestal p on OUT
        if (rst) q_in = 0.0;
        else if (rst_last) q_in = q_in + c_h * pedestal;
        rst_last = rst;

        // gain switch: latches on FORCE or on OUT above V_THR, until RST
        if (rst) lg = 1'b0;
        else if (force_gain || out > threshold()) lg = 1'b1;

        // C_L's far plate follows V_PRE while BLINE is high; the charge it holds when the
        // switch joins CLF to IN is the pre-charge term q_pc = C_L (OUT_b - V_PRE) + C_P (V_IN - V_PRE)
        if (bline && !lg) begin
            out_baseline = out;
            q_pc = c_l * (out_baseline - v_pre) + c_p * (v_in - v_pre);
        end

        // csa: Q / C_H in high gain, redistributed onto C_H + C_L in low gain; C_CDS loads OUT
        // while the clamp holds A, and the loop is faster in low gain by the feedback factor.
        // The reset switch closes the loop at unity gain, so OUT takes V_IN at once
        if (rst) out = v_in;
        else if (!lg) out = settle(out, v_in + q_in / c_h, cdsg ? tau_base : tau_out);
        else out = settle(out, v_in + (q_in + q_pc) / (c_h + c_l), tau_out * c_h / (c_h + c_l));

        // cds: clamp to VREF, then the C_CDS divider carries the OUT step to A
        if (cdsg) begin
            out_clamp = out;
            a = v_ref;
        end else begin
            a = v_ref + g_div * (out - out_clamp);
        end

        // SF1 through the S/H on-resistance onto C_B, and the gain bit onto GH
        if (sh) begin
            b = settle(b, b_rest + g_sf1 * (a - v_ref), tau_b);
            gh = lg;
        end

        // the S/H switch's charge lands on C_B as it opens
        if (sh_last && !sh) b = b + hold_step;
        sh_last = sh;

        // SF2 onto the column while selected; otherwise the column's sink discharges it
        if (sel) col = settle(col, col_rest + g_sf2 * (b - b_rest), tau_col);
        else col = (col > col_fall * STEP) ? col - col_fall * STEP : 0.0;
    end

endmodule
