`timescale 1ns/1ps

// charges in fC, capacitances in fF (so fC/fF is V), voltages in V, times in ns
module pixel #(
    parameter bit FROM_PLUSARGS = 1'b1
) (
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

    // run-derived parameters, each required as +name=value or from the instantiating testbench
    real c_h, c_l, v_in, pedestal, tau_out, tau_base;
    real v_dd, v_pre, v_thr_set, v_thr_block;
    real v_ref, g_div, g_sf1, b_rest, tau_b, hold_step;
    real g_sf2, col_rest;

    // design values that no block run measures: CLF's parasitic, the injection capacitor, and
    // the column's settling and its fall through the 5 uA sink into 1 pF (V/ns)
    localparam real C_P = 4.0;
    localparam real C_INJ = 3.0;
    localparam real TAU_COL = 5.0;
    localparam real COL_FALL = 0.005;

    // the sequencer's testbench runs without plusargs: it clears FROM_PLUSARGS, pushes its
    // nominal set onto given_names and given_values, then sets given
    string given_names[$];
    real given_values[$];
    bit given = 1'b0;
    bit ready = 1'b0;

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

    function automatic real required(input string name);
        real value;
        if (FROM_PLUSARGS) begin
            if (!$value$plusargs({name, "=%f"}, value))
                $fatal(1, "model parameter %s is missing: give +%s=VALUE from a block run", name, name);
            return value;
        end
        foreach (given_names[index]) begin
            if (given_names[index] == name) begin
                value = given_values[index];
                given_names.delete(index);
                given_values.delete(index);
                return value;
            end
        end
        $fatal(1, "model parameter %s is missing from the testbench's set", name);
        return 0.0;
    endfunction

    // one step of a pole towards its target
    function automatic real settle(input real value, input real target, input real tau);
        return target + (value - target) * $exp(-STEP / tau);
    endfunction

    function automatic real threshold();
        return v_pre + v_thr_set + (close ? v_thr_block : 0.0);
    endfunction

    initial begin
        if (!FROM_PLUSARGS) wait (given);
        c_h = required("c_h");
        c_l = required("c_l");
        v_in = required("v_in");
        pedestal = required("pedestal");
        tau_out = required("tau_out");
        tau_base = required("tau_base");
        v_dd = required("v_dd");
        v_pre = required("v_pre");
        v_thr_set = required("v_thr_set");
        v_thr_block = required("v_thr_block");
        v_ref = required("v_ref");
        g_div = required("g_div");
        g_sf1 = required("g_sf1");
        b_rest = required("b_rest");
        tau_b = required("tau_b");
        hold_step = required("hold_step");
        g_sf2 = required("g_sf2");
        col_rest = required("col_rest");
        if (given_names.size() > 0)
            $fatal(1, "model parameter %s is unknown or given twice", given_names[0]);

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
        ready = 1'b1;
    end

    assign gcol = !(sel && gh);

    always begin
        wait (ready);
        #(STEP);

        // detector and test pulse into IN; a falling TP gives signal charge
        q_in = q_in + (detector - detector_last);
        detector_last = detector;
        if (tp != tp_last) q_in = q_in - C_INJ * v_dd * (tp ? 1.0 : -1.0);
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
            q_pc = c_l * (out_baseline - v_pre) + C_P * (v_in - v_pre);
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
        if (sel) col = settle(col, col_rest + g_sf2 * (b - b_rest), TAU_COL);
        else col = (col > COL_FALL * STEP) ? col - COL_FALL * STEP : 0.0;
    end

endmodule
