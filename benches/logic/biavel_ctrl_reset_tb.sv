// ------------------------------------------------------------------------
// biavel_ctrl_reset_tb.sv   unknown or floating outputs around reset
// ------------------------------------------------------------------------
`timescale 1ns/1ps

module biavel_ctrl_reset_tb;

    localparam real HALF_PERIOD_NS = 15258.789;    // 32.768 kHz

    logic       clk            = 1'b0;
    logic       rst_n          = 1'b1;
    logic       gain_write     = 1'b0;
    logic [1:0] gain_data      = 2'b10;
    logic       trim_write     = 1'b0;
    logic [5:0] trim_data      = 6'b010110;
    logic [5:0] fuse_trim      = 6'b110011;
    logic       settle_request = 1'b0;
    logic       fs;
    logic [1:0] gain;
    logic [5:0] trim;

    int unknowns = 0;

    always #(HALF_PERIOD_NS) clk = ~clk;

    biavel_ctrl dut (
        .clk            (clk),
        .rst_n          (rst_n),
        .gain_write     (gain_write),
        .gain_data      (gain_data),
        .trim_write     (trim_write),
        .trim_data      (trim_data),
        .fuse_trim      (fuse_trim),
        .settle_request (settle_request),
        .fs             (fs),
        .gain           (gain),
        .trim           (trim)
    );

    task automatic count_unknown_bits(input string when);
        logic [8:0] outputs;
        int         found;
        outputs = {fs, gain, trim};
        found   = 0;
        for (int index = 0; index < $bits(outputs); index++)
            if ($isunknown(outputs[index]))
                found++;
        if (found != 0)
            $display("%s: %0d unknown output bits (fs %b gain %b trim %b)", when, found, fs, gain, trim);
        unknowns += found;
    endtask

    initial begin
        // registers unknown before the first edge
        #1;
        if (!$isunknown(fs) || !$isunknown(gain) || !$isunknown(trim)) begin
            $display("ERROR: outputs known at the start (fs %b gain %b trim %b), so the run shows nothing",
                     fs, gain, trim);
            $fatal(1);
        end

        // clock running and inputs driven, reset not yet asserted
        repeat (3) @(negedge clk);

        // reset between edges, with writes and a request active
        #5000;
        rst_n = 1'b0;
        #1;
        count_unknown_bits("just after reset");
        gain_write     = 1'b1;
        trim_write     = 1'b1;
        settle_request = 1'b1;
        repeat (4) begin
            @(negedge clk);
            count_unknown_bits("in reset");
        end
        gain_write     = 1'b0;
        trim_write     = 1'b0;
        settle_request = 1'b0;

        // release, then writes and a request
        rst_n = 1'b1;
        #1;
        count_unknown_bits("at release");
        repeat (3) begin
            @(negedge clk);
            count_unknown_bits("after release");
        end
        gain_write     = 1'b1;
        trim_write     = 1'b1;
        settle_request = 1'b1;
        @(negedge clk);
        gain_write     = 1'b0;
        trim_write     = 1'b0;
        settle_request = 1'b0;
        repeat (5) begin
            @(negedge clk);
            count_unknown_bits("after writes");
        end

        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
