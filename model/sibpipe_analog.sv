// ------------------------------------------------------------------------
// sibpipe_analog.sv   real-number model of the sibpipe analog macro
// ------------------------------------------------------------------------
// Each stage's residue is computed once, at the edge that ends its
// sampling phase, as the value it reaches at the end of hold. The next stage
// reads it at the following edge, which is where the circuit samples it.

module sibpipe_analog (
    input  logic        clk,
    input  real         vin,
    input  real         vdda,
    input  real         dc1_run,
    input  real         dc2_run,
    input  real         noise_rms,
    input  logic [63:0] seed,
    input  logic        n1,
    input  logic        n2,
    output logic [1:0]  d1,
    output logic [1:0]  d2,
    output logic [1:0]  d3,
    output logic [1:0]  d4,
    output logic [1:0]  d5,
    output logic [1:0]  d6,
    output logic [1:0]  d7,
    output logic [1:0]  d8,
    output logic [2:0]  t,
    output logic        params_ok,
    output real         vdd_file,
    output real         noise_file,
    input  int          probe_stage,
    input  real         probe_x,
    input  int          probe_d,
    input  int          probe_n,
    output real         probe_r,
    output real         span_excess,
    output int          span_stage,
    output real         span_u
);

    localparam real PI = 3.14159265358979323846;

    // --------------------------------------------------------------------
    // Parameters
    // --------------------------------------------------------------------
    // Index 1 and 2 are stages 1 and 2, index 3 serves stages 3 to 8.
    real vref;
    real offset      [1:3];
    real gain_error  [1:3];
    real u_low       [1:3];
    real u_high      [1:3];
    real dc_own      [1:3];
    real ref_error   [1:3];
    real tau         [1:3];
    real slew        [1:3];
    real thold       [1:3];
    real supply      [1:3];
    real comp_hi;
    real comp_lo;
    real noise_in;
    real vdd;

    function automatic bit is_number(string text);
        bit seen_digit = 0;
        for (int i = 0; i < text.len(); i++) begin
            byte c = text[i];
            if (c >= "0" && c <= "9")
                seen_digit = 1;
            else if (!(c == "+" || c == "-" || c == "." || c == "e" || c == "E"))
                return 0;
        end
        return seen_digit;
    endfunction

    // Stage keys carry the stage index after "s" and a field after "_"
    function automatic bit store(string key, real value);
        int    index;
        string field;
        if (key.len() < 4 || key[0] != "s" || key[2] != "_")
            return 0;
        index = key[1] - "0";
        if (index < 1 || index > 3)
            return 0;
        field = key.substr(3, key.len() - 1);
        case (field)
            "c0":     offset[index] = value;
            "c1":     gain_error[index] = value;
            "u_low":  u_low[index] = value;
            "u_high": u_high[index] = value;
            "dc":     dc_own[index] = value;
            "ref":    ref_error[index] = value;
            "tau":    tau[index]    = value;
            "slew":   slew[index]   = value;
            "thold":  thold[index]  = value;
            "supply": supply[index] = value;
            default:  return 0;
        endcase
        return 1;
    endfunction

    // Every numeric key must be present once; corner, temp and vdd are
    // printed only, and vdd sets the supply at which coupling is zero.
    initial begin
        string path;
        string line;
        string key;
        string text;
        string corner = "unknown";
        string temp   = "unknown";
        int    fd;
        int    found;
        int    seen [string];
        real   value;
        bit    ok = 1;
        string required [$];

        required = {"vref", "comp_hi", "comp_lo", "noise_in"};
        for (int s = 1; s <= 3; s++) begin
            required.push_back($sformatf("s%0d_c0", s));
            required.push_back($sformatf("s%0d_c1", s));
            required.push_back($sformatf("s%0d_u_low", s));
            required.push_back($sformatf("s%0d_u_high", s));
            required.push_back($sformatf("s%0d_dc", s));
            required.push_back($sformatf("s%0d_ref", s));
            required.push_back($sformatf("s%0d_tau", s));
            required.push_back($sformatf("s%0d_slew", s));
            required.push_back($sformatf("s%0d_thold", s));
            required.push_back($sformatf("s%0d_supply", s));
        end

        vdd      = 0.0;
        noise_in = 0.0;
        fd       = 0;
        if (!$value$plusargs("params=%s", path)) begin
            $fwrite(32'h8000_0002, "sibpipe_analog: no +params=FILE given\n");
            ok = 0;
        end else begin
            fd = $fopen(path, "r");
            if (fd == 0) begin
                $fwrite(32'h8000_0002, "sibpipe_analog: cannot open %s\n", path);
                ok = 0;
            end
        end

        while (ok && fd != 0 && $fgets(line, fd) > 0) begin
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            found = $sscanf(line, "%s %s", key, text);
            if (found <= 0)
                continue;
            if (found != 2) begin
                $fwrite(32'h8000_0002, "sibpipe_analog: %s: no value for %s\n", path, key);
                ok = 0;
                break;
            end
            if (seen.exists(key)) begin
                $fwrite(32'h8000_0002, "sibpipe_analog: %s: %s given twice\n", path, key);
                ok = 0;
                break;
            end
            seen[key] = 1;

            case (key)
                "corner": corner = text;
                "temp":   temp   = text;
                default: begin
                    if (!is_number(text) || $sscanf(text, "%f", value) != 1) begin
                        $fwrite(32'h8000_0002, "sibpipe_analog: %s: %s %s is not a number\n",
                                path, key, text);
                        ok = 0;
                    end else case (key)
                        "vdd":      vdd      = value;
                        "vref":     vref     = value;
                        "comp_hi":  comp_hi  = value;
                        "comp_lo":  comp_lo  = value;
                        "noise_in": noise_in = value;
                        "noise_s1", "noise_s2": ;
                        default:
                            if (!store(key, value))
                                $fwrite(32'h8000_0002, "sibpipe_analog: %s: unknown key %s ignored\n",
                                        path, key);
                    endcase
                end
            endcase
        end
        if (fd != 0)
            $fclose(fd);

        foreach (required[i])
            if (ok && !seen.exists(required[i])) begin
                $fwrite(32'h8000_0002, "sibpipe_analog: %s: %s is missing\n", path, required[i]);
                ok = 0;
            end
        for (int s = 1; ok && s <= 3; s++)
            if (tau[s] <= 0.0 || slew[s] <= 0.0 || thold[s] <= 0.0) begin
                $fwrite(32'h8000_0002, "sibpipe_analog: %s: stage %0d tau, slew and thold must be positive\n",
                        path, s);
                ok = 0;
            end
        for (int s = 1; ok && s <= 3; s++)
            if (u_low[s] >= u_high[s]) begin
                $fwrite(32'h8000_0002, "sibpipe_analog: %s: stage %0d u_low must lie below u_high\n",
                        path, s);
                ok = 0;
            end
        if (ok && vref <= 0.0) begin
            $fwrite(32'h8000_0002, "sibpipe_analog: %s: vref must be positive\n", path);
            ok = 0;
        end

        if (ok)
            $display("params %s corner %s temp %s vdd %g vref %g noise_in %g", path, corner, temp,
                     vdd, vref, noise_in);
        params_ok  = ok;
        vdd_file   = vdd;
        noise_file = noise_in;
    end

    // --------------------------------------------------------------------
    // Stage equations
    // --------------------------------------------------------------------
    function automatic int sub_adc(real x);
        if (x > vref / 4.0 + comp_hi)
            return 1;
        if (x < -vref / 4.0 + comp_lo)
            return -1;
        return 0;
    endfunction

    function automatic logic [1:0] pair(int decision);
        case (decision)
            1:       return 2'b11;
            0:       return 2'b01;
            default: return 2'b00;
        endcase
    endfunction

    function automatic real ideal_residue(int index, real x, int decision, int swap, real dc_run);
        real dc;
        dc = dc_run + dc_own[index];
        return 2.0 * x * (1.0 + swap * dc / 2.0) - decision * vref * (1.0 + swap * dc);
    endfunction

    // Swapped residue with the static error, supply coupling and the
    // settling left at the end of hold. The interface defines no case where
    // slewing outlasts the hold, so the output then stops at slew * thold.
    function automatic real residue(int index, real x, int decision, int swap, real dc_run);
        real ideal;
        real u;
        real target;
        real step;
        real slewing;
        real left;
        real size;

        ideal  = ideal_residue(index, x, decision, swap, dc_run);
        u      = ideal / vref;
        target = ideal + offset[index] + gain_error[index] * u + decision * ref_error[index]
                 + supply[index] * (vdda - vdd);

        step = target;
        size = step < 0.0 ? -step : step;
        if (size <= slew[index] * tau[index])
            left = step * $exp(-thold[index] / tau[index]);
        else begin
            slewing = size / slew[index] - tau[index];
            if (slewing >= thold[index])
                left = step - (step > 0.0 ? 1.0 : -1.0) * slew[index] * thold[index];
            else
                left = (step > 0.0 ? 1.0 : -1.0) * slew[index] * tau[index]
                       * $exp(-(thold[index] - slewing) / tau[index]);
        end
        return target - left;
    endfunction

    function automatic int params_of(int stage);
        return stage < 3 ? stage : 3;
    endfunction

    // How far u lies outside the span of the points that fixed the line
    function automatic real outside(int index, real u);
        if (u > u_high[index])
            return u - u_high[index];
        if (u < u_low[index])
            return u_low[index] - u;
        return 0.0;
    endfunction

    // The largest excursion of the run, kept for the driver to refuse
    initial begin
        span_excess = 0.0;
        span_stage  = 0;
        span_u      = 0.0;
    end

    function automatic void note_span(int stage, real u);
        real beyond;
        beyond = outside(params_of(stage), u);
        if (beyond > span_excess) begin
            span_excess = beyond;
            span_stage  = stage;
            span_u      = u;
        end
    endfunction

    // One stage at a given input, decision and swap bit, for the static
    // comparison with the staircase sweep; the mismatch is the circuit's own
    always_comb
        probe_r = (probe_stage >= 1 && probe_stage <= 8)
                ? residue(params_of(probe_stage), probe_x, probe_d, probe_n, 0.0) : 0.0;

    // --------------------------------------------------------------------
    // Input noise
    // --------------------------------------------------------------------
    // xorshift64* and Box-Muller, one Gaussian value a conversion
    logic [63:0] state;
    logic        seeded = 0;

    function automatic real uniform(inout logic [63:0] s);
        logic [63:0] scrambled;
        s = s ^ (s >> 12);
        s = s ^ (s << 25);
        s = s ^ (s >> 27);
        scrambled = s * 64'h2545_F491_4F6C_DD1D;
        return (real'(scrambled >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian(inout logic [63:0] s);
        real u1 = uniform(s);
        real u2 = uniform(s);
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    // --------------------------------------------------------------------
    // Pipeline
    // --------------------------------------------------------------------
    // r[k] holds stage k's residue at the end of its hold phase
    real r [1:8];
    int  decision [1:8];

    initial
        for (int k = 1; k <= 8; k++) begin
            r[k]        = 0.0;
            decision[k] = 0;
        end

    // Odd stages and the flash sample as clk falls, stage 1 with the N1
    // that the logic set while it sampled
    always @(negedge clk) begin
        logic [63:0] s;
        real         x;
        real         r8;

        s = seeded ? state : (seed == 64'd0 ? 64'd1 : seed);
        x = vin + noise_rms * gaussian(s);
        state  <= s;
        seeded <= 1;

        r8 = r[8];
        for (int k = 7; k >= 1; k -= 2) begin
            real input_k;
            int  swap_k;
            real dc_k;
            input_k     = k == 1 ? x : r[k - 1];
            swap_k      = k == 1 ? (n1 ? 1 : -1) : 1;
            dc_k        = k == 1 ? dc1_run : 0.0;
            decision[k] = sub_adc(input_k);
            r[k]        = residue(params_of(k), input_k, decision[k], swap_k, dc_k);
            note_span(k, ideal_residue(params_of(k), input_k, decision[k], swap_k, dc_k) / vref);
        end

        d1 <= pair(decision[1]);
        d3 <= pair(decision[3]);
        d5 <= pair(decision[5]);
        d7 <= pair(decision[7]);
        t  <= {r8 > vref / 2.0 + comp_hi, r8 > 0.0, r8 > -vref / 2.0 + comp_lo};
    end

    // Even stages sample as clk rises, stage 2 with N2
    always @(posedge clk) begin
        for (int k = 8; k >= 2; k -= 2) begin
            int  swap_k;
            real dc_k;
            swap_k      = k == 2 ? (n2 ? 1 : -1) : 1;
            dc_k        = k == 2 ? dc2_run : 0.0;
            decision[k] = sub_adc(r[k - 1]);
            r[k]        = residue(params_of(k), r[k - 1], decision[k], swap_k, dc_k);
            note_span(k, ideal_residue(params_of(k), r[k - 1], decision[k], swap_k, dc_k) / vref);
        end

        d2 <= pair(decision[2]);
        d4 <= pair(decision[4]);
        d6 <= pair(decision[6]);
        d8 <= pair(decision[8]);
    end

endmodule
