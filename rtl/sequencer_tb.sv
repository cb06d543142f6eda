`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD = 10.0;
    localparam real FIRST_EDGE = 5.0;
    localparam int FRAME_CLOCKS = 96;
    localparam int CHARGE_CLOCK = 41;
    localparam int READ_CLOCK = 91;
    localparam int TRIGGER_CLOCKS = 5;
    localparam real RANGE_FC = 21.9;
    localparam real BAND_PCT = 2.0;
    localparam int REPORTED = 20;

    // one entry a trigger: spacing in clocks from the last accepted trigger, offset in ns
    // after a clock edge, a gain bit of -1 is not checked, and the first decoded frame must
    // be empty because it gives the pedestal
    int spacing [$];
    real offset [$];
    bit during [$];
    bit precharge [$];
    bit forced [$];
    bit pulsed [$];
    real charge [$];
    int gain_bit [$];
    bit decode [$];

    task automatic add(input int clocks, input real ns, input bit in_frame, input bit pc, input bit force_bit,
                       input bit pulse, input real fc, input int wanted, input bit decoded);
        spacing.push_back(clocks);
        offset.push_back(ns);
        during.push_back(in_frame);
        precharge.push_back(pc);
        forced.push_back(force_bit);
        pulsed.push_back(pulse);
        charge.push_back(fc);
        gain_bit.push_back(wanted);
        decode.push_back(decoded);
    endtask

    initial begin
        add(20,  3.3, 0, 1, 0, 0,  0.0,  0, 1);
        add(99,  7.1, 0, 1, 0, 0,  0.5,  0, 1);
        add(101, 1.9, 0, 1, 0, 0,  1.0,  0, 1);
        add(99,  5.6, 0, 1, 0, 0, 10.0,  1, 1);
        // the running frame must keep the settings it started with
        add(40,  2.2, 1, 0, 1, 1,  0.0,  0, 0);
        add(101, 8.4, 0, 1, 0, 0, 20.0,  1, 1);
        add(99,  4.5, 0, 1, 0, 0,  0.0,  0, 1);
        add(101, 6.2, 0, 1, 1, 0,  0.5,  1, 1);
        add(99,  0.8, 0, 0, 0, 0,  0.5,  0, 0);
        add(101, 9.3, 0, 0, 0, 0, 10.0,  1, 0);
        add(99,  3.9, 0, 0, 1, 0,  0.0,  1, 0);
        add(101, 5.1, 0, 1, 0, 1,  0.0,  1, 1);
        add(99,  7.7, 0, 0, 1, 1,  0.0,  1, 0);
        add(101, 2.6, 0, 1, 0, 0,  1.0,  0, 1);
    end

    logic clk = 1'b0;
    logic reset_n;
    logic trigger = 1'b0;
    logic pc_en = 1'b1, force_lg = 1'b0, tp_en = 1'b0;
    logic rst, bline, cdsg, sh, sel, force_gain, tp, close, busy;
    logic [7:0] ignored;

    real detector = 0.0;
    real col, out, a, b;
    logic gcol, lg, gh;

    sequencer dut (
        .clk(clk), .reset_n(reset_n), .trigger(trigger),
        .pc_en(pc_en), .force_lg(force_lg), .tp_en(tp_en),
        .rst(rst), .bline(bline), .cdsg(cdsg), .sh(sh), .sel(sel),
        .force_gain(force_gain), .tp(tp), .close(close), .busy(busy), .ignored(ignored)
    );

    pixel #(.FROM_PLUSARGS(1'b0)) pixel_model (
        .rst(rst), .bline(bline), .cdsg(cdsg), .sh(sh), .sel(sel),
        .force_gain(force_gain), .close(close), .tp(tp), .detector(detector),
        .col(col), .gcol(gcol), .out(out), .a(a), .b(b), .lg(lg), .gh(gh)
    );

    // nominal model parameters, round design values rather than the result of a block run
    task automatic nominal(input string name, input real value);
        pixel_model.given_names.push_back(name);
        pixel_model.given_values.push_back(value);
    endtask

    initial begin
        nominal("c_h", 4.1);
        nominal("c_l", 16.0);
        nominal("v_in", 0.9);
        nominal("pedestal", 0.15);
        nominal("tau_out", 28.0);
        nominal("tau_base", 110.0);
        nominal("v_dd", 3.3);
        nominal("v_pre", 0.9);
        nominal("v_thr_set", 0.7);
        nominal("v_thr_block", 1.0);
        nominal("v_ref", 0.4);
        nominal("g_div", 0.9);
        nominal("g_sf1", 0.9);
        nominal("b_rest", 1.3);
        nominal("tau_b", 20.0);
        nominal("hold_step", 0.0);
        nominal("g_sf2", 0.85);
        nominal("col_rest", 0.5);
        pixel_model.given = 1'b1;
        $display("the pixel model runs on nominal parameters, not on those of a block run");
    end

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int reported = 0;

    task automatic fail(input string message);
        failures++;
        if (reported < REPORTED) $display("mismatch: %s", message);
        else if (reported == REPORTED) $display("mismatch: further mismatches not listed");
        reported++;
    endtask

    // clock edges are numbered from the first rising edge
    function automatic int edge_at(input real t);
        return int'($floor((t - FIRST_EDGE) / PERIOD + 1e-6));
    endfunction

    function automatic real edge_time(input int number);
        return FIRST_EDGE + number * PERIOD;
    endfunction

    function automatic bit asserted(input int clock, input int from, input int to);
        return clock >= from && clock < to;
    endfunction

    // frame table, independent of the design's own copy
    localparam int OUTPUTS = 9;

    function automatic string name_of(input int index);
        case (index)
            0: return "rst";
            1: return "bline";
            2: return "cdsg";
            3: return "sh";
            4: return "sel";
            5: return "force_gain";
            6: return "tp";
            7: return "close";
            default: return "busy";
        endcase
    endfunction

    function automatic logic [OUTPUTS-1:0] expected(input int clock, input bit pc, input bit force_bit, input bit pulse);
        logic [OUTPUTS-1:0] level;
        level[8] = asserted(clock, 0, 10);
        level[7] = asserted(clock, 0, pc ? 39 : 10);
        level[6] = asserted(clock, 0, 39);
        level[5] = asserted(clock, 15, 80);
        level[4] = asserted(clock, 87, 95);
        level[3] = force_bit && asserted(clock, 50, 90);
        level[2] = pulse && asserted(clock, 0, 41);
        level[1] = !asserted(clock, 0, 50);
        level[0] = asserted(clock, 0, 95);
        return level;
    endfunction

    function automatic logic [OUTPUTS-1:0] observed();
        return {rst, bline, cdsg, sh, sel, force_gain, tp, close, busy};
    endfunction

    // accepted frames in order of their start
    int starts [$];
    int entries [$];
    int latency = -1;

    // every output at every clock against the table
    real col_empty;
    bit have_empty = 1'b0;

    always @(posedge clk) begin
        int number, clock, entry;
        logic [OUTPUTS-1:0] want, got;
        #1;
        number = edge_at($realtime);
        clock = -1;
        entry = -1;
        if (starts.size() > 0 && number >= starts[$] && number < starts[$] + FRAME_CLOCKS) begin
            clock = number - starts[$];
            entry = entries[$];
        end
        want = clock < 0 ? expected(-1, 0, 0, 0)
                         : expected(clock, precharge[entry], forced[entry], pulsed[entry]);
        got = observed();
        for (int index = 0; index < OUTPUTS; index++) begin
            if (got[OUTPUTS-1-index] !== want[OUTPUTS-1-index])
                fail($sformatf("%s is %b at clock %0d of frame %0d, expected %b",
                    name_of(index), got[OUTPUTS-1-index], clock, entry, want[OUTPUTS-1-index]));
        end
        if (clock == CHARGE_CLOCK)
            detector = detector + charge[entry];
        if (clock == READ_CLOCK)
            read_frame(entry);
    end

    // a test pulse falls by VDD at clock 41 through C_inj, beside the detector's charge
    task automatic read_frame(input int entry);
        real gain, decoded, error_fc, injected;
        bit bit_read;
        if (gcol !== 1'b0 && gcol !== 1'b1) begin
            fail($sformatf("gcol is %b in frame %0d", gcol, entry));
            return;
        end
        bit_read = !gcol;
        if (gain_bit[entry] >= 0 && bit_read != gain_bit[entry])
            fail($sformatf("gain bit %0d in frame %0d of %.2f fC, expected %0d",
                bit_read, entry, charge[entry], gain_bit[entry]));
        if (!decode[entry])
            return;
        if (!have_empty) begin
            col_empty = col;
            have_empty = 1'b1;
        end
        gain = bit_read ? pixel_model.lg_v_per_fc : pixel_model.hg_v_per_fc;
        injected = charge[entry] + (pulsed[entry] ? pixel_model.C_INJ * pixel_model.v_dd : 0.0);
        decoded = (col - col_empty) / gain;
        error_fc = decoded - injected;
        $display("frame %0d: %.2f fC read as %.4f fC, gain bit %0d", entry, injected, decoded, bit_read);
        if (!(error_fc <= BAND_PCT / 100.0 * RANGE_FC && -error_fc <= BAND_PCT / 100.0 * RANGE_FC))
            fail($sformatf("frame %0d of %.2f fC decodes to %.4f fC", entry, injected, decoded));
    endtask

    // triggers
    int expected_ignored = 0;
    int triggers [$];
    int rises [$];

    always @(posedge rst) rises.push_back(edge_at($realtime));

    initial begin
        int base, sampled;
        real at;

        reset_n = 1'b0;
        #(FIRST_EDGE + 3 * PERIOD + 2.7) reset_n = 1'b1;
        base = 0;
        for (int entry = 0; entry < spacing.size(); entry++) begin
            at = edge_time(base + spacing[entry]) + offset[entry];
            #(at - $realtime);
            pc_en = precharge[entry];
            force_lg = forced[entry];
            tp_en = pulsed[entry];
            trigger = 1'b1;
            sampled = edge_at($realtime) + 1;
            if (during[entry]) begin
                expected_ignored++;
            end else begin
                base += spacing[entry];
                if (latency < 0) begin
                    // the first frame fixes the synchroniser latency for all others
                    fork
                        @(posedge rst);
                        #(4 * PERIOD);
                    join_any
                    disable fork;
                    latency = edge_at($realtime) - sampled;
                    if (rst !== 1'b1 || latency < 1 || latency > 3) begin
                        fail("first frame did not start within 3 clocks of the trigger");
                        latency = 2;
                    end
                    $display("synchroniser latency = %0d clocks", latency);
                end
                starts.push_back(sampled + latency);
                entries.push_back(entry);
                triggers.push_back(sampled);
            end
            #(TRIGGER_CLOCKS * PERIOD) trigger = 1'b0;
        end

        #((FRAME_CLOCKS + 10) * PERIOD);

        // every frame must start the same number of clocks after its trigger
        if (rises.size() != starts.size())
            fail($sformatf("%0d frames started for %0d accepted triggers", rises.size(), starts.size()));
        for (int frame = 0; frame < rises.size() && frame < starts.size(); frame++) begin
            if (rises[frame] != starts[frame])
                fail($sformatf("frame %0d starts %0d clocks after its trigger instead of %0d",
                    entries[frame], rises[frame] - triggers[frame], latency));
        end
        if (ignored !== expected_ignored[7:0])
            fail($sformatf("ignored is %0d after %0d triggers during a frame", ignored, expected_ignored));
        if (have_empty == 1'b0)
            fail("no frame was decoded");
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #1ms;
        $display("testbench timed out");
        $fatal(1);
    end

endmodule
