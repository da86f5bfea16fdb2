// ----------------------------------------------------------------------------
// biavel_model.sv   real-number model of one biavel channel
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module biavel_model (
    input  real        elec,
    input  real        vref,
    input  real        vb,
    input  logic       fs,
    input  logic [1:0] gain,
    input  logic [5:0] trim,
    output real        out
);

    localparam real PI       = 3.14159265358979;
    localparam int  MID_CODE = 32;

    // ------------------------------------------------------------------------
    // parameters, one set a corner, from +biavel_parameters=FILE
    // ------------------------------------------------------------------------
    real gain_ratio;      // gm of pair A over gm of pair B
    real beta [4];        // ladder feedback factor of each word
    real upper_hz [4];    // closed-loop upper corner of each word
    real r_vpn_ohm;       // pseudo-resistance at vb_ref_v
    real vb_ref_v;
    real vb_efold_v;      // vb change for an e-fold of the pseudo-resistance
    real r_settle_ohm;    // Vpn to elec while fs is high
    real c_vpn_f;         // whole capacitance at Vpn
    real coupling;        // share of an elec step that reaches Vpn at once
    real offset_mid_v;    // offset at the pair A input, mid-scale code
    real gm_a_s;          // pair A current into the folding nodes per volt
    real dac_zero_a;      // trim_a less trim_b current at code 0
    real dac_bit_a [6];   // current step of each trim bit
    real out_low_v;
    real out_high_v;

    localparam int PARAMETER_COUNT = 22;

    task automatic read_parameters();
        string path;
        string line;
        string name;
        real   value;
        int    file;
        int    found;
        bit    [PARAMETER_COUNT-1:0] seen;

        seen = '0;
        if (!$value$plusargs("biavel_parameters=%s", path))
            $fatal(1, "biavel_model: no +biavel_parameters=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "biavel_model: cannot open %s", path);

        while ($fgets(line, file) > 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            // the corner's name is the one value that is not a number
            found = $sscanf(line, "%s", name);
            if (found == 1 && name == "corner") begin
                seen[18] = 1;
                continue;
            end
            found = $sscanf(line, "%s %f", name, value);
            if (found != 2)
                $fatal(1, "biavel_model: unreadable line in %s: %s", path, line);
            if      (name == "gain_ratio")   begin gain_ratio   = value; seen[0]  = 1; end
            else if (name == "beta_0")       begin beta[0]      = value; seen[1]  = 1; end
            else if (name == "beta_1")       begin beta[1]      = value; seen[2]  = 1; end
            else if (name == "beta_2")       begin beta[2]      = value; seen[3]  = 1; end
            else if (name == "beta_3")       begin beta[3]      = value; seen[4]  = 1; end
            else if (name == "upper_hz_0")     begin upper_hz[0]     = value; seen[5]  = 1; end
            else if (name == "upper_hz_1")     begin upper_hz[1]     = value; seen[19] = 1; end
            else if (name == "upper_hz_2")     begin upper_hz[2]     = value; seen[20] = 1; end
            else if (name == "upper_hz_3")     begin upper_hz[3]     = value; seen[21] = 1; end
            else if (name == "r_vpn_ohm")    begin r_vpn_ohm    = value; seen[6]  = 1; end
            else if (name == "vb_ref_v")     begin vb_ref_v     = value; seen[7]  = 1; end
            else if (name == "vb_efold_v")   begin vb_efold_v   = value; seen[8]  = 1; end
            else if (name == "r_settle_ohm") begin r_settle_ohm = value; seen[9]  = 1; end
            else if (name == "c_vpn_f")      begin c_vpn_f      = value; seen[10] = 1; end
            else if (name == "coupling")     begin coupling     = value; seen[11] = 1; end
            else if (name == "offset_mid_v") begin offset_mid_v = value; seen[12] = 1; end
            else if (name == "gm_a_s")       begin gm_a_s       = value; seen[13] = 1; end
            else if (name == "dac_zero_a")   begin dac_zero_a   = value; seen[14] = 1; end
            else if (name == "dac_bit_a")    begin
                // the six bit steps follow on the same line, bit 0 first
                found = $sscanf(line, "%s %f %f %f %f %f %f", name, dac_bit_a[0], dac_bit_a[1],
                                dac_bit_a[2], dac_bit_a[3], dac_bit_a[4], dac_bit_a[5]);
                if (found != 7)
                    $fatal(1, "biavel_model: dac_bit_a needs six values in %s", path);
                seen[15] = 1;
            end
            else if (name == "out_low_v")    begin out_low_v    = value; seen[16] = 1; end
            else if (name == "out_high_v")   begin out_high_v   = value; seen[17] = 1; end
            else
                $fatal(1, "biavel_model: unknown parameter %s in %s", name, path);
        end
        $fclose(file);

        if (seen != '1)
            $fatal(1, "biavel_model: %s lacks parameters (found %b)", path, seen);
        if (gm_a_s <= 0.0 || c_vpn_f <= 0.0 || r_vpn_ohm <= 0.0 || r_settle_ohm <= 0.0
            || vb_efold_v <= 0.0 || out_high_v <= out_low_v || upper_hz[0] <= 0.0
            || upper_hz[1] <= 0.0 || upper_hz[2] <= 0.0 || upper_hz[3] <= 0.0)
            $fatal(1, "biavel_model: a parameter in %s is out of its range", path);
    endtask

    // ------------------------------------------------------------------------
    // equations
    // ------------------------------------------------------------------------
    // R(vb) = r_vpn * exp(-(vb - vb_ref) / vb_efold), the replica sink's
    // weak-inversion law. While fs is high the switch sets R instead.
    function automatic real resistance(input real vb_now, input logic settle);
        if (settle)
            return r_settle_ohm;
        return r_vpn_ohm * $exp(-(vb_now - vb_ref_v) / vb_efold_v);
    endfunction

    // trim_a less trim_b current, offset binary code
    function automatic real dac_current(input logic [5:0] code);
        real current;
        current = dac_zero_a;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (code[bit_index])
                current += dac_bit_a[bit_index];
        return current;
    endfunction

    // The DAC and pair A both deliver current into the folding nodes, so a
    // DAC step acts as an input of dI / gm_a:
    // vos = vos_mid + (I(code) - I(mid)) / gm_a
    function automatic real offset(input logic [5:0] code);
        return offset_mid_v + (dac_current(code) - dac_current(6'(MID_CODE))) / gm_a_s;
    endfunction

    // Closed-loop gain from Vpp - Vpn, and one upper pole at the corner that
    // the loop's crossover and phase margin give.
    function automatic real closed_loop_gain(input logic [1:0] word);
        return gain_ratio / beta[word];
    endfunction

    function automatic real upper_pole_hz(input logic [1:0] word);
        return upper_hz[word];
    endfunction

    // ------------------------------------------------------------------------
    // state, advanced by exact exponential steps with inputs held
    // ------------------------------------------------------------------------
    real vpn;
    real out_state;
    real elec_last;
    bit  started;

    function automatic real clip(input real level);
        if (level < out_low_v)
            return out_low_v;
        if (level > out_high_v)
            return out_high_v;
        return level;
    endfunction

    // Steps are exact for inputs held over a step, so slow records can
    // take long ones (+biavel_step_ns=N, default 1 us).
    real step_ns;

    // The channel starts settled at its first step, with Vpn on elec.
    initial begin
        if (!$value$plusargs("biavel_step_ns=%f", step_ns))
            step_ns = 1000.0;
        if (step_ns <= 0.0)
            $fatal(1, "biavel_model: +biavel_step_ns must be positive");
        read_parameters();
        started = 1'b0;
        out     = 0.0;
    end

    // one step with the inputs held over it
    task automatic advance(input real step_s);
        real tau_highpass;
        real tau_upper;
        real target;

        if (!started) begin
            vpn       = elec;
            elec_last = elec;
            out_state = clip(vref + closed_loop_gain(gain) * offset(trim));
            started   = 1'b1;
        end

        // Vpn: C dVpn/dt = (elec - Vpn) / R + coupling * C delec/dt
        vpn          = vpn + coupling * (elec - elec_last);
        elec_last    = elec;
        tau_highpass = resistance(vb, fs) * c_vpn_f;
        vpn          = elec + (vpn - elec) * $exp(-step_s / tau_highpass);

        // out: vref + G (Vpp - Vpn + vos), through the upper pole, held in swing
        target    = vref + closed_loop_gain(gain) * (elec - vpn + offset(trim));
        tau_upper = 1.0 / (2.0 * PI * upper_pole_hz(gain));
        out_state = clip(target + (out_state - target) * $exp(-step_s / tau_upper));
        out       = out_state;
    endtask

    // An unknown pin (a control block still in reset) freezes the channel
    // where it is, rather than filling it with NaN. Each pin is tested on
    // its own: Icarus reports a known concatenation as unknown.
    always #(step_ns) begin
        if (!($isunknown(fs) || $isunknown(gain) || $isunknown(trim)))
            advance(step_ns * 1e-9);
    end

endmodule
