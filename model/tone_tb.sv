// ILLUX model tone bench

`timescale 1ns / 1ps

module tone_tb;

    real  iph, outp, outn, test;
    logic en, ibias_on, tck, tdi, tmode;

    real  frequency, amplitude, average, start_ns, stop_ns;
    string path;
    int   file;

    illux_model model (.iph(iph), .en(en), .ibias_on(ibias_on), .tck(tck), .tdi(tdi), .tmode(tmode),
                       .outp(outp), .outn(outn), .test(test));

    initial begin
        if (!($value$plusargs("frequency=%f", frequency) && $value$plusargs("amplitude=%f", amplitude) &&
              $value$plusargs("average=%f", average) && $value$plusargs("start_ns=%f", start_ns) &&
              $value$plusargs("stop_ns=%f", stop_ns) && $value$plusargs("out=%s", path)))
            $fatal(1, "tone_tb: needs +frequency +amplitude +average +start_ns +stop_ns +out");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "tone_tb: cannot write %s", path);

        // Wake the channel at once, tester pins idle
        en = 1'b1;
        ibias_on = 1'b1;
        tck = 1'b0;
        tdi = 1'b0;
        tmode = 1'b0;
        iph = average;
        $display("tone_tb: %g A at %g Hz on %g A, recorded from %g to %g ns", amplitude, frequency,
                 average, start_ns, stop_ns);

        // Drive the tone and record the difference once a step
        while ($realtime < stop_ns) begin
            #(model.STEP_NS);
            iph = average + amplitude * $sin(2 * model.PI * frequency * $realtime * 1e-9);
            if ($realtime >= start_ns)
                $fwrite(file, "%.6e %.9e\n", $realtime * 1e-9, outp - outn);
        end
        $fclose(file);
        $display("tone_tb: done at %0.1f ns", $realtime);
        $finish;
    end

endmodule
