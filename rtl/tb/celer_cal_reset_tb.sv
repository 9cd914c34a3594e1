// ---------------------------------------------------------------------------
// celer_cal_reset_tb.sv  Unknown outputs of celer_cal around reset
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module celer_cal_reset_tb;

    localparam real HALF_PERIOD   = 3.125;
    localparam real SETTLE        = 0.5;
    localparam real ASSERT_DELAY  = 1.3;
    localparam real RELEASE_DELAY = 1.7;
    localparam int  RESET_CLOCKS  = 4;
    localparam int  MODE_CLOCKS   = 2;
    localparam int  CHECK_CLOCKS  = 40;
    localparam int  SHOWN         = 20;
    localparam int  OUTPUT_BITS   = 14;

    // ------------------------------------------------------------ design
    logic       clk = 1'b0;
    logic       rst_n, cal_en, dec_a, dec_b;
    logic       rst, sig, p_hi, p_lo, n_hi, n_lo, late, en_a, en_b, done;
    logic [3:0] code;

    celer_cal dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .cal_en (cal_en),
        .dec_a  (dec_a),
        .dec_b  (dec_b),
        .rst    (rst),
        .sig    (sig),
        .p_hi   (p_hi),
        .p_lo   (p_lo),
        .n_hi   (n_hi),
        .n_lo   (n_lo),
        .late   (late),
        .en_a   (en_a),
        .en_b   (en_b),
        .code   (code),
        .done   (done)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // ------------------------------------------------------------ sampling
    int unknown = 0;
    int samples = 0;
    int shown = 0;

    task automatic sample(input string where);
        logic [OUTPUT_BITS-1:0] outputs;
        int count;
        outputs = {rst, sig, p_hi, p_lo, n_hi, n_lo, late, en_a, en_b, code, done};
        count = 0;
        for (int index = 0; index < OUTPUT_BITS; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                count++;
        samples++;
        unknown += count;
        if (count > 0 && shown < SHOWN) begin
            shown++;
            $display("unknown: %0d output bits %s at %0.3f ns, {rst sig p_hi p_lo n_hi n_lo late en_a en_b code done} = %b",
                     count, where, $realtime, outputs);
        end
    endtask

    // ------------------------------------------------------------ reset runs
    // cal_en is unknown for most of the reset and takes its mode a few
    // clocks before release, because the logic reads it at release.
    task automatic reset_run(input logic mode, input logic decision);
        string where;
        where = $sformatf("(cal_en %b, decisions %b)", mode, decision);

        @(posedge clk);
        #(ASSERT_DELAY);
        rst_n = 1'b0;
        cal_en = 1'bx;
        dec_a = decision;
        dec_b = decision;
        #(SETTLE);
        sample({"at reset assertion ", where});
        repeat (2 * RESET_CLOCKS) begin
            @(clk);
            #(SETTLE);
            sample({"in reset ", where});
        end

        cal_en = mode;
        repeat (2 * MODE_CLOCKS) begin
            @(clk);
            #(SETTLE);
            sample({"in reset ", where});
        end

        @(negedge clk);
        #(RELEASE_DELAY);
        rst_n = 1'b1;
        repeat (2 * CHECK_CLOCKS) begin
            @(clk);
            #(SETTLE);
            sample({"after release ", where});
        end
    endtask

    // ------------------------------------------------------------ main
    logic decisions [3] = '{1'b0, 1'b1, 1'bx};

    initial begin
        rst_n = 1'bx;
        cal_en = 1'bx;
        dec_a = 1'bx;
        dec_b = 1'bx;

        for (int mode = 0; mode < 2; mode++)
            foreach (decisions[index])
                reset_run(mode[0], decisions[index]);

        $display("celer_cal_reset_tb: %0d unknown output bits in %0d samples", unknown, samples);
        $finish;
    end

endmodule
