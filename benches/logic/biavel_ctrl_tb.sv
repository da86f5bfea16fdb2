// ------------------------------------------------------------------------
// biavel_ctrl_tb.sv   control registers and channel model, self-checking
// ------------------------------------------------------------------------
`timescale 1ns/1ps

module biavel_ctrl_tb;

    localparam real HALF_PERIOD_NS = 15258.789;    // 32.768 kHz
    localparam int  HOLD_CYCLES    = 328;
    localparam real VREF_V         = 0.65;
    localparam real VB_V           = 0.44;          // about 1 Hz at tt
    localparam real STEP_V         = 0.3;
    localparam real SETTLED_V      = 0.06;
    localparam real FAR_OFF_V      = 0.3;
    localparam real RECORD_NS      = 100e6;

    logic       clk            = 1'b0;
    logic       rst_n          = 1'b1;
    logic       gain_write     = 1'b0;
    logic [1:0] gain_data      = 2'b00;
    logic       trim_write     = 1'b0;
    logic [5:0] trim_data      = 6'b000000;
    logic [5:0] fuse_trim      = 6'b101101;
    logic       settle_request = 1'b0;
    logic       fs;
    logic [1:0] gain;
    logic [5:0] trim;

    real elec = VREF_V;
    real vref = VREF_V;
    real vb   = VB_V;
    real out;

    int failures = 0;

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

    biavel_model channel (
        .elec (elec),
        .vref (vref),
        .vb   (vb),
        .fs   (fs),
        .gain (gain),
        .trim (trim),
        .out  (out)
    );

    // ---------------------------------------------------------------- checks
    function automatic real now_us();
        return $realtime / 1000.0;
    endfunction

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            if (failures <= 30)
                $display("FAIL at %0.1f us: %s", now_us(), what);
        end
    endtask

    // ---------------------------------------------------------------- reference
    // hold_age counts the rising edges since edge 0 of the hold, so fs is
    // expected high until it reaches the hold length.
    int         hold_age;
    logic [1:0] expect_gain;
    logic [5:0] expect_trim;
    logic       first_edge;
    logic       expect_fs;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold_age    <= 0;
            expect_gain <= 2'b00;
            expect_trim <= 6'b100000;
            first_edge  <= 1'b1;
        end else begin
            if (settle_request)
                hold_age <= 0;
            else if (hold_age < HOLD_CYCLES)
                hold_age <= hold_age + 1;
            if (gain_write)
                expect_gain <= gain_data;
            if (trim_write)
                expect_trim <= trim_data;
            else if (first_edge)
                expect_trim <= fuse_trim;
            first_edge <= 1'b0;
        end
    end

    assign expect_fs = (hold_age < HOLD_CYCLES);

    int compared = 0;

    task automatic compare_outputs();
        check(fs === expect_fs,
              $sformatf("fs %b, expected %b (hold age %0d)", fs, expect_fs, hold_age));
        check(gain === expect_gain,
              $sformatf("gain %b, expected %b", gain, expect_gain));
        check(trim === expect_trim,
              $sformatf("trim %b, expected %b", trim, expect_trim));
        compared++;
    endtask

    // every cycle, and just after each reset is asserted
    always @(negedge clk)
        compare_outputs();

    always @(negedge rst_n) begin
        #1;
        compare_outputs();
    end

    // ---------------------------------------------------------------- stimulus
    // Inputs change on the falling edge, and rst_n is released there too.
    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    // counts the edges after edge 0 that sample fs high, up to the first low one
    task automatic measure_hold(input string label);
        int high_edges;
        high_edges = 0;
        forever begin
            @(posedge clk);
            if (fs !== 1'b1)
                break;
            high_edges++;
            if (high_edges > 2 * HOLD_CYCLES)
                break;
        end
        check(high_edges == HOLD_CYCLES,
              $sformatf("%s: fs high for %0d edges, expected %0d", label, high_edges, HOLD_CYCLES));
        @(negedge clk);
    endtask

    // one request, sampled by the next rising edge (edge 0)
    task automatic request_settle();
        @(negedge clk);
        settle_request = 1'b1;
        @(negedge clk);
        settle_request = 1'b0;
    endtask

    task automatic write_gain(input logic [1:0] word);
        @(negedge clk);
        gain_write = 1'b1;
        gain_data  = word;
        @(negedge clk);
        gain_write = 1'b0;
        check(gain === word, $sformatf("gain %b after writing %b", gain, word));
    endtask

    task automatic write_trim(input logic [5:0] code);
        @(negedge clk);
        trim_write = 1'b1;
        trim_data  = code;
        @(negedge clk);
        trim_write = 1'b0;
        check(trim === code, $sformatf("trim %b after writing %b", trim, code));
    endtask

    // asserts rst_n between edges, holds it a few cycles, releases it
    task automatic pulse_reset(input realtime after_edge_ns, input int held_cycles);
        @(posedge clk);
        #(after_edge_ns);
        rst_n = 1'b0;
        #1;
        check(fs === 1'b1 && gain === 2'b00 && trim === 6'b100000,
              $sformatf("reset did not act at once: fs %b gain %b trim %b", fs, gain, trim));
        cycles(held_cycles);
        rst_n = 1'b1;
    endtask

    // ---------------------------------------------------------------- channel
    real settled_out;

    task automatic check_settled(input string label, input real level);
        $display("%s: out %0.4f V, %0.4f V before the step", label, out, level);
        check(out == out && out - level < SETTLED_V && level - out < SETTLED_V,
              $sformatf("%s: out %0.4f V, %0.4f V before the step", label, out, level));
    endtask

    task automatic check_far_off(input string label, input real level);
        $display("%s: out %0.4f V, %0.4f V before the step", label, out, level);
        check(out == out && (out - level > FAR_OFF_V || level - out > FAR_OFF_V),
              $sformatf("%s: out %0.4f V, only near %0.4f V", label, out, level));
    endtask

    // ---------------------------------------------------------------- random
    task automatic random_traffic(input int count);
        for (int index = 0; index < count; index++) begin
            @(negedge clk);
            gain_write     = ($urandom_range(7) == 0);
            gain_data      = 2'($urandom);
            trim_write     = ($urandom_range(7) == 0);
            trim_data      = 6'($urandom);
            settle_request = ($urandom_range(199) == 0);
            if ($urandom_range(31) == 0)
                fuse_trim = 6'($urandom);
            if ($urandom_range(1499) == 0) begin
                #($urandom_range(9000) + 100);
                rst_n = 1'b0;
                cycles($urandom_range(3) + 1);
                rst_n = 1'b1;
            end
        end
        @(negedge clk);
        gain_write     = 1'b0;
        trim_write     = 1'b0;
        settle_request = 1'b0;
    endtask

    // ---------------------------------------------------------------- sequence
    initial begin : stimulus
        // reset with the clock running and writes pending, asserted after
        // time 0 so that the registers see its falling edge
        #1;
        rst_n      = 1'b0;
        gain_write = 1'b1;
        gain_data  = 2'b11;
        trim_write = 1'b1;
        trim_data  = 6'b010101;
        cycles(4);
        check(fs === 1'b1 && gain === 2'b00 && trim === 6'b100000,
              $sformatf("values in reset: fs %b gain %b trim %b", fs, gain, trim));
        gain_write = 1'b0;
        trim_write = 1'b0;
        cycles(2);

        // release, fuse load and hold
        rst_n = 1'b1;
        fork
            measure_hold("after reset");
            begin
                @(posedge clk);
                #1;
                check(trim === 6'b101101, $sformatf("trim %b after the first edge, fuse 101101", trim));
                fuse_trim = 6'b010010;
            end
        join
        cycles(3);
        check(trim === 6'b101101, $sformatf("trim %b followed the fuse word after the first edge", trim));

        // gain and trim writes
        write_gain(2'b10);
        write_gain(2'b01);
        write_gain(2'b11);
        @(negedge clk);
        gain_data = 2'b00;
        cycles(3);
        check(gain === 2'b11, $sformatf("gain %b moved without a write", gain));
        write_gain(2'b00);
        write_trim(6'b000111);
        write_trim(6'b111111);
        @(negedge clk);
        trim_data = 6'b000000;
        cycles(3);
        check(trim === 6'b111111, $sformatf("trim %b moved without a write", trim));

        // one request, two in a row, and one held for several edges
        request_settle();
        measure_hold("single request");
        cycles(5);
        @(negedge clk);
        settle_request = 1'b1;
        cycles(2);
        settle_request = 1'b0;
        measure_hold("request on two edges");
        @(negedge clk);
        settle_request = 1'b1;
        cycles(40);
        settle_request = 1'b0;
        measure_hold("request held for 40 edges");

        // a request during a hold restarts the count
        request_settle();
        cycles(100);
        request_settle();
        measure_hold("request during a hold");
        request_settle();
        cycles(HOLD_CYCLES - 3);
        request_settle();
        measure_hold("request near the end of a hold");

        // reset in the middle of a hold, then a new fuse word
        request_settle();
        cycles(150);
        fuse_trim = 6'b011001;
        pulse_reset(10000.0, 3);
        measure_hold("reset during a hold");
        check(trim === 6'b011001, $sformatf("trim %b after reset, fuse 011001", trim));
        check(gain === 2'b00, $sformatf("gain %b after reset", gain));

        // a write on the first edge wins over the fuse word
        pulse_reset(3000.0, 2);
        trim_write = 1'b1;
        trim_data  = 6'b111000;
        @(negedge clk);
        trim_write = 1'b0;
        check(trim === 6'b111000, $sformatf("trim %b, the write on the first edge was lost", trim));
        cycles(HOLD_CYCLES + 5);

        // +300 mV step with a settle request
        write_gain(2'b00);
        write_trim(6'b100000);
        cycles(200);
        settled_out = out;
        check(out == out && out - VREF_V < 0.5 && VREF_V - out < 0.5,
              $sformatf("out %0.4f V far from vref before the steps", out));
        @(negedge clk);
        elec = VREF_V + STEP_V;
        request_settle();
        #(RECORD_NS - 4.0 * HALF_PERIOD_NS);
        check(fs === 1'b0, "fs still high 100 ms after the request");
        check_settled("+300 mV step with settle", settled_out);

        // -300 mV step without one, then a request
        @(negedge clk);
        elec = VREF_V;
        #(RECORD_NS);
        check(fs === 1'b0, "fs high without a request");
        check_far_off("-300 mV step without settle", settled_out);
        request_settle();
        #(RECORD_NS);
        check_settled("late settle request", settled_out);

        // a DC level of vref - 300 mV is rejected as well
        @(negedge clk);
        elec = VREF_V - STEP_V;
        request_settle();
        #(RECORD_NS - 4.0 * HALF_PERIOD_NS);
        check_settled("-300 mV step with settle", settled_out);
        @(negedge clk);
        elec = VREF_V;
        request_settle();
        measure_hold("request after the steps");

        // random traffic against the reference
        random_traffic(6000);
        cycles(HOLD_CYCLES + 5);

        check(compared > 9000, $sformatf("only %0d cycles compared", compared));
        $display("failures = %0d", failures);
        $finish;
    end

    // a bench that hangs prints no figure
    initial begin
        #(2.0e9);
        $display("FAIL: the sequence did not end in 2 s of simulated time");
        $fatal(1);
    end

endmodule
