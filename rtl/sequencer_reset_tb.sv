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

    initial begin
        // an edge from x starts the asynchronous reset at time zero
        reset_n = 1'b0;

        // held in reset with the trigger toggling
        fork
            watch(200);
            repeat (4) begin
                #23 trigger = 1'b1;
                #27 trigger = 1'b0;
            end
        join

        // released between clock edges, then idle
        #3.7 reset_n = 1'b1;
        watch(200);

        // reset again in the middle of a frame
        trigger = 1'b1;
        watch(300);
        reset_n = 1'b0;
        watch(100);
        trigger = 1'b0;
        reset_n = 1'b1;
        watch(200);

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
