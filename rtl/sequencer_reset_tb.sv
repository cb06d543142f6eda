`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam real PERIOD = 10.0;
    localparam int OUTPUTS = 10;

    logic clk = 1'b0;
    logic reset_n;
    logic trigger = 1'b0;
    logic pc_en = 1'b1, force_lg = 1'b1, tp_en = 1'b1;
    logic rst, bline, cdsg, sh, sel, force_gain, tp, close, busy;
    logic [7:0] ignored;

    sequencer dut (
        .clk(clk), .reset_n(reset_n), .trigger(trigger),
        .pc_en(pc_en), .force_lg(force_lg), .tp_en(tp_en),
        .rst(rst), .bline(bline), .cdsg(cdsg), .sh(sh), .sel(sel),
        .force_gain(force_gain), .tp(tp), .close(close), .busy(busy), .ignored(ignored)
    );

    always #(PERIOD / 2) clk = ~clk;

    // an output counts once, however often it is unknown
    logic [OUTPUTS-1:0] unknown = '0;

    task automatic sample();
        logic [OUTPUTS-1:0] now;
        now = {$isunknown(rst), $isunknown(bline), $isunknown(cdsg), $isunknown(sh), $isunknown(sel),
               $isunknown(force_gain), $isunknown(tp), $isunknown(close), $isunknown(busy), $isunknown(ignored)};
        if (now & ~unknown)
            $display("unknown output at %.1f ns: %b (rst bline cdsg sh sel force_gain tp close busy ignored)",
                $realtime, now);
        unknown = unknown | now;
    endtask

    task automatic watch(input real span);
        real stop;
        stop = $realtime + span;
        while ($realtime < stop) begin
            #1 sample();
        end
    endtask

    // frames started, from the rising edges of busy
    int started = 0;
    int failures = 0;

    always @(posedge busy) started++;

    task automatic expect_frames(input real span, input int wanted, input string what);
        int first;
        first = started;
        watch(span);
        if (started - first != wanted) begin
            failures++;
            $display("%s: %0d frames started instead of %0d, by %.1f ns", what, started - first, wanted,
                $realtime);
        end
    endtask

    initial begin
        // an edge from x starts the asynchronous reset at time zero
        reset_n = 1'b0;

        // held in reset with the trigger toggling
        fork
            expect_frames(200, 0, "trigger toggling in reset");
            repeat (4) begin
                #23 trigger = 1'b1;
                #27 trigger = 1'b0;
            end
        join

        // released between clock edges, then idle
        #3.7 reset_n = 1'b1;
        expect_frames(200, 0, "idle after reset");

        // reset again in the middle of a frame
        trigger = 1'b1;
        expect_frames(300, 1, "trigger edge");
        reset_n = 1'b0;
        watch(100);
        trigger = 1'b0;
        reset_n = 1'b1;
        expect_frames(200, 0, "released with the trigger low");

        // reset in the middle of a frame with the trigger held high, released while it is
        // still high, and watched for longer than a frame
        #3.1 trigger = 1'b1;
        expect_frames(300, 1, "trigger edge");
        reset_n = 1'b0;
        watch(100);
        #2.9 reset_n = 1'b1;
        expect_frames(1500, 0, "released with the trigger held high through reset");

        // trigger raised during reset
        trigger = 1'b0;
        watch(100);
        reset_n = 1'b0;
        watch(50);
        trigger = 1'b1;
        watch(50);
        reset_n = 1'b1;
        expect_frames(1500, 0, "released with the trigger raised in reset");

        // the next edge still starts its frame
        trigger = 1'b0;
        watch(100);
        trigger = 1'b1;
        expect_frames(1200, 1, "first edge after reset");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
