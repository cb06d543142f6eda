`timescale 1ns/1ps

// frames of the model run by the sequencer; one charge a frame from +charges=FILE, the
// column value and gain bit of each frame to +values=FILE
module frames_tb;

    localparam real CLOCK = 10.0;
    localparam real TRIGGER_SPACING = 1000.0;
    localparam real ARRIVAL = 410.0;
    localparam real READ_AT = 940.0;

    logic clk;
    logic reset_n = 1'b0;
    logic trigger = 1'b0;
    logic pc_en = 1'b1;
    logic force_lg = 1'b0;
    logic tp_en = 1'b0;
    logic rst, bline, cdsg, sh, sel, force_gain, tp, close;
    logic [7:0] ignored;
    logic busy;

    real detector = 0.0;
    real col, out, a, b;
    logic gcol, lg, gh;

    real charges[$];
    string charges_path;
    string values_path;
    integer values_file;
    integer setting;

    sequencer sequencer (
        .clk(clk), .reset_n(reset_n), .trigger(trigger),
        .pc_en(pc_en), .force_lg(force_lg), .tp_en(tp_en),
        .rst(rst), .bline(bline), .cdsg(cdsg), .sh(sh), .sel(sel),
        .force_gain(force_gain), .tp(tp), .close(close), .ignored(ignored), .busy(busy)
    );

    pixel dut (
        .rst(rst), .bline(bline), .cdsg(cdsg), .sh(sh), .sel(sel),
        .force_gain(force_gain), .close(close), .tp(tp), .detector(detector),
        .col(col), .gcol(gcol), .out(out), .a(a), .b(b), .lg(lg), .gh(gh)
    );

    initial begin
        clk = 1'b0;
        forever #(CLOCK / 2) clk = !clk;
    end

    task automatic read_charges();
        integer file;
        integer count;
        real charge;
        file = $fopen(charges_path, "r");
        if (file == 0) $fatal(1, "cannot open %s", charges_path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%f\n", charge);
            if (count != 1) $fatal(1, "%s: a line is not a charge", charges_path);
            charges.push_back(charge);
        end
        $fclose(file);
        if (charges.size() == 0) $fatal(1, "%s holds no charge", charges_path);
    endtask

    // triggers off the clock grid, one a frame
    initial begin
        if (!$value$plusargs("charges=%s", charges_path)) $fatal(1, "+charges=FILE is missing");
        if (!$value$plusargs("values=%s", values_path)) $fatal(1, "+values=FILE is missing");
        if ($value$plusargs("pc_en=%d", setting)) pc_en = setting[0];
        if ($value$plusargs("force_lg=%d", setting)) force_lg = setting[0];
        read_charges();
        values_file = $fopen(values_path, "w");
        if (values_file == 0) $fatal(1, "cannot write %s", values_path);
        $fdisplay(values_file, "frame,charge_fc,col_v,gain_bit");

        #(3.3 * CLOCK) reset_n = 1'b1;
        #(2.7 * CLOCK);
        repeat (charges.size()) begin
            trigger = 1'b1;
            #(3 * CLOCK) trigger = 1'b0;
            #(TRIGGER_SPACING - 3 * CLOCK);
        end
    end

    // the charge arrives at clock 41 of each frame, and the column is read late in SEL
    initial begin
        foreach (charges[frame]) begin
            @(posedge rst);
            fork
                begin
                    #(ARRIVAL) detector = detector + charges[frame];
                end
                begin
                    #(READ_AT);
                    if (!sel) $fatal(1, "frame %0d: SEL is low when the column is read", frame);
                    $fdisplay(values_file, "%0d,%.6f,%.6f,%0d", frame, charges[frame], col, !gcol);
                end
            join
        end
        $fclose(values_file);
        $finish;
    end

endmodule
