// ILLUX model PRBS15 bench

`timescale 1ns / 1ps

module prbs_tb;

    localparam int PERIOD = 32767;
    localparam real BIT_NS = 5.0;
    localparam real RAMP_NS = 0.625;

    real  iph, outp, outn, test;
    logic en, ibias_on, tck, tdi, tmode;

    real   ipp, average, start_ns, position, offset, level;
    int    total, file, bits_file, k, steps;
    string path, bits_path;
    logic  pattern [];
    logic [14:0] state;

    illux_model model (.iph(iph), .en(en), .ibias_on(ibias_on), .tck(tck), .tdi(tdi), .tmode(tmode),
                       .outp(outp), .outn(outn), .test(test));

    // Level of the photocurrent, 0 to 1, with linear edges centred on each bit boundary
    int  boundary, bit_index;
    real boundary_ns;

    function real light(real t_ns);
        if (t_ns < start_ns - RAMP_NS / 2)
            return 0.5;
        boundary = int'($floor((t_ns - start_ns) / BIT_NS + 0.5));
        boundary_ns = start_ns + boundary * BIT_NS;
        if (t_ns > boundary_ns - RAMP_NS / 2 && t_ns < boundary_ns + RAMP_NS / 2 && boundary < total) begin
            if (boundary == 0)
                return 0.5 + (pattern[0] - 0.5) * (t_ns - boundary_ns + RAMP_NS / 2) / RAMP_NS;
            return pattern[boundary - 1] + (real'(pattern[boundary]) - pattern[boundary - 1]) *
                   (t_ns - boundary_ns + RAMP_NS / 2) / RAMP_NS;
        end
        bit_index = int'($floor((t_ns - start_ns) / BIT_NS));
        return bit_index < total ? pattern[bit_index] : pattern[total - 1];
    endfunction

    initial begin
        if (!($value$plusargs("ipp=%f", ipp) && $value$plusargs("average=%f", average) &&
              $value$plusargs("start_ns=%f", start_ns) && $value$plusargs("bits=%d", total) &&
              $value$plusargs("out=%s", path) && $value$plusargs("bits_out=%s", bits_path)))
            $fatal(1, "prbs_tb: needs +ipp +average +start_ns +bits +out +bits_out");
        if (total < PERIOD)
            $fatal(1, "prbs_tb: %0d bits hold less than one PRBS15 period", total);

        // Build one PRBS15 period, x^15 + x^14 + 1, and repeat it
        pattern = new[total];
        state = 15'h7fff;
        bits_file = $fopen(bits_path, "w");
        if (bits_file == 0)
            $fatal(1, "prbs_tb: cannot write %s", bits_path);
        for (k = 0; k < total; k++) begin
            if (k < PERIOD) begin
                pattern[k] = state[0];
                $fwrite(bits_file, "%0d\n", state[0]);
                state = {state[13:0], state[14] ^ state[13]};
            end else begin
                pattern[k] = pattern[k - PERIOD];
            end
        end
        $fclose(bits_file);

        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "prbs_tb: cannot write %s", path);
        en = 1'b1;
        ibias_on = 1'b1;
        tck = 1'b0;
        tdi = 1'b0;
        tmode = 1'b0;
        iph = average;
        $display("prbs_tb: %0d bits of %g A p-p on %g A from %g ns", total, ipp, average, start_ns);

        // Drive the pattern and record the difference every other step from its start
        steps = 0;
        while ($realtime < start_ns + total * BIT_NS) begin
            #(model.STEP_NS);
            iph = average + ipp * (light($realtime) - 0.5);
            steps++;
            if ($realtime >= start_ns && steps % 2 == 0)
                $fwrite(file, "%.6e %.6e\n", $realtime * 1e-9, outp - outn);
            if (steps % 1000000 == 0)
                $display("prbs_tb: %0.1f us", $realtime / 1e3);
        end
        $fclose(file);
        $display("prbs_tb: done at %0.1f us", $realtime / 1e3);
        $finish;
    end

endmodule
