module sequencer (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       trigger,
    input  logic       pc_en,
    input  logic       force_lg,
    input  logic       tp_en,
    output logic       rst,
    output logic       bline,
    output logic       cdsg,
    output logic       sh,
    output logic       sel,
    output logic       force_gain,
    output logic       tp,
    output logic       close,
    output logic       busy,
    output logic [7:0] ignored
);

    // frame table in clocks from the frame start
    localparam logic [6:0] RST_FALL = 7'd10;
    localparam logic [6:0] BLINE_FALL = 7'd39;
    localparam logic [6:0] CDSG_FALL = 7'd39;
    localparam logic [6:0] SH_RISE = 7'd15;
    localparam logic [6:0] SH_FALL = 7'd80;
    localparam logic [6:0] TP_FALL = 7'd41;
    localparam logic [6:0] CLOSE_RISE = 7'd50;
    localparam logic [6:0] FORCE_RISE = 7'd50;
    localparam logic [6:0] FORCE_FALL = 7'd90;
    localparam logic [6:0] SEL_RISE = 7'd87;
    localparam logic [6:0] SEL_FALL = 7'd95;
    localparam logic [6:0] FRAME_CLOCKS = 7'd96;

    // trigger synchroniser and edge detect
    logic trigger_meta, trigger_sync, trigger_last;
    logic start;

    // the stages reset high, so a trigger that is still high when reset is released is
    // not taken as a rising edge and starts no frame
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trigger_meta <= 1'b1;
            trigger_sync <= 1'b1;
            trigger_last <= 1'b1;
        end else begin
            trigger_meta <= trigger;
            trigger_sync <= trigger_meta;
            trigger_last <= trigger_sync;
        end
    end

    assign start = trigger_sync && !trigger_last;

    // frame counter and settings held for the frame
    logic [6:0] count;
    logic precharge, forced;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            busy <= 1'b0;
            count <= '0;
            precharge <= 1'b0;
            forced <= 1'b0;
        end else if (start && !busy) begin
            busy <= 1'b1;
            count <= 7'd1;
            precharge <= pc_en;
            forced <= force_lg;
        end else if (busy) begin
            count <= count + 7'd1;
            if (count == FRAME_CLOCKS - 1)
                busy <= 1'b0;
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            ignored <= '0;
        else if (start && busy && ignored != 8'hff)
            ignored <= ignored + 8'd1;
    end

    // phase registers
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            rst <= 1'b0;
            bline <= 1'b0;
            cdsg <= 1'b0;
            sh <= 1'b0;
            sel <= 1'b0;
            force_gain <= 1'b0;
            tp <= 1'b0;
            close <= 1'b1;
        end else if (start && !busy) begin
            rst <= 1'b1;
            bline <= 1'b1;
            cdsg <= 1'b1;
            tp <= tp_en;
            close <= 1'b0;
        end else if (busy) begin
            if (count == RST_FALL) rst <= 1'b0;
            if (count == (precharge ? BLINE_FALL : RST_FALL)) bline <= 1'b0;
            if (count == CDSG_FALL) cdsg <= 1'b0;
            if (count == SH_RISE) sh <= 1'b1;
            if (count == SH_FALL) sh <= 1'b0;
            if (count == TP_FALL) tp <= 1'b0;
            if (count == CLOSE_RISE) close <= 1'b1;
            if (count == FORCE_RISE && forced) force_gain <= 1'b1;
            if (count == FORCE_FALL) force_gain <= 1'b0;
            if (count == SEL_RISE) sel <= 1'b1;
            if (count == SEL_FALL) sel <= 1'b0;
        end
    end

endmodule
