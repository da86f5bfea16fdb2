// ----------------------------------------------------------------------------
// biavel_model_tb.sv   offset, gain and corner records of the model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module biavel_model_tb;

    localparam real PI   = 3.14159265358979;
    localparam real VREF = 0.65;

    real        elec;
    real        vb;
    logic       fs;
    logic [1:0] gain;
    logic [5:0] trim;
    real        out;

    biavel_model channel (
        .elec (elec),
        .vref (VREF),
        .vb   (vb),
        .fs   (fs),
        .gain (gain),
        .trim (trim),
        .out  (out)
    );

    real   step_ns;
    string record;

    // ------------------------------------------------------------------------
    // sine amplitude of out, by correlation over whole periods
    // ------------------------------------------------------------------------
    // The frequency is moved to a whole number of steps a period, and both
    // it and the amplitude are returned. Inputs change half a step after the
    // model's own steps.
    task automatic sine_amplitude(input real frequency_hz, input real amplitude_v,
                                  input real settle_periods, input int periods,
                                  output real actual_hz, output real out_amplitude_v);
        int  steps_per_period;
        int  settle_steps;
        real phase;
        real in_phase;
        real quadrature;

        steps_per_period = int'(1.0e9 / (frequency_hz * step_ns));
        actual_hz        = 1.0e9 / (steps_per_period * step_ns);
        settle_steps     = int'(settle_periods * steps_per_period);
        in_phase         = 0.0;
        quadrature       = 0.0;

        for (int index = 0; index < settle_steps + periods * steps_per_period; index++) begin
            phase = 2.0 * PI * index / steps_per_period;
            elec  = VREF + amplitude_v * $sin(phase);
            #(step_ns);
            if (index >= settle_steps) begin
                in_phase   += (out - VREF) * $sin(phase);
                quadrature += (out - VREF) * $cos(phase);
            end
        end
        elec = VREF;
        out_amplitude_v = 2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / (periods * steps_per_period);
    endtask

    // ------------------------------------------------------------------------
    // records
    // ------------------------------------------------------------------------
    // fast: output offset at every code (35.5 dB), and each word's response
    // at its upper probe and a tenth of it. slow: 40 Hz gain of every word,
    // and the 35.5 dB response at the lower probe.
    task automatic fast_record();
        real probe_hz;
        real actual_hz;
        real amplitude;
        real input_v;
        string name;

        gain = 2'b00;
        for (int code = 0; code < 64; code++) begin
            trim = 6'(code);
            #(200 * step_ns);
            #(100_000.0);
            $display("offset_out_%0d = %.9e", code, out - VREF);
        end
        trim = 6'd32;

        for (int word = 0; word < 4; word++) begin
            gain = 2'(word);
            name = $sformatf("upper_probe_hz_%0d=%%f", word);
            if (!$value$plusargs(name, probe_hz))
                $fatal(1, "biavel_model_tb: no +upper_probe_hz_%0d given", word);
            // about 0.3 V at out before the pole
            input_v = 0.3 * channel.beta[word] / channel.gain_ratio;
            sine_amplitude(probe_hz / 10.0, input_v, 1.0, 2, actual_hz, amplitude);
            $display("upper_reference_hz_%0d = %.9e", word, actual_hz);
            $display("upper_reference_gain_%0d = %.9e", word, amplitude / input_v);
            sine_amplitude(probe_hz, input_v, 4.0, 10, actual_hz, amplitude);
            $display("upper_probe_hz_%0d = %.9e", word, actual_hz);
            $display("upper_probe_gain_%0d = %.9e", word, amplitude / input_v);
        end
    endtask

    task automatic slow_record();
        real probe_hz;
        real actual_hz;
        real amplitude;
        real input_v;

        for (int word = 0; word < 4; word++) begin
            gain    = 2'(word);
            input_v = 0.3 * channel.beta[word] / channel.gain_ratio;
            sine_amplitude(40.0, input_v, 12.0, 4, actual_hz, amplitude);
            $display("gain_hz_%0d = %.9e", word, actual_hz);
            $display("gain_%0d = %.9e", word, amplitude / input_v);
        end

        gain = 2'b00;
        if (!$value$plusargs("lower_probe_hz=%f", probe_hz))
            $fatal(1, "biavel_model_tb: no +lower_probe_hz given");
        input_v = 0.3 * channel.beta[0] / channel.gain_ratio;
        sine_amplitude(probe_hz, input_v, 1.5, 2, actual_hz, amplitude);
        $display("lower_probe_hz = %.9e", actual_hz);
        $display("lower_probe_gain = %.9e", amplitude / input_v);
    endtask

    initial begin
        elec = VREF;
        fs   = 1'b0;
        gain = 2'b00;
        trim = 6'd32;
        if (!$value$plusargs("vb=%f", vb))
            $fatal(1, "biavel_model_tb: no +vb given");
        if (!$value$plusargs("biavel_step_ns=%f", step_ns))
            step_ns = 1000.0;
        if (!$value$plusargs("record=%s", record))
            $fatal(1, "biavel_model_tb: no +record given");

        // half a step off the model's own steps
        #(step_ns / 2.0);
        if (record == "fast")
            fast_record();
        else if (record == "slow")
            slow_record();
        else
            $fatal(1, "biavel_model_tb: unknown record %s", record);
        $display("record_done = 1");
        $finish;
    end

endmodule
