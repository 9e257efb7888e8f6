// ILLUX controller reset test

`timescale 1ns / 1ps

module reset_tb;

    localparam realtime PERIOD = 50.0;
    localparam realtime HALF = PERIOD / 2.0;

    localparam logic [7:0] KEY = 8'b1011_0100;

    localparam int SOURCES = 3;
    localparam int CYCLE_LIMIT = 20000;

    // One controller for each reset input, all inputs unknown at first
    logic tck[SOURCES];
    logic tdi[SOURCES];
    logic tmode[SOURCES];
    logic en[SOURCES];
    logic ready[SOURCES];
    logic [3:0] outputs[SOURCES];

    for (genvar s = 0; s < SOURCES; s++) begin : unit
        test_controller controller (
            .TCK      (tck[s]),
            .TDI      (tdi[s]),
            .TMODE    (tmode[s]),
            .EN       (en[s]),
            .READY    (ready[s]),
            .CTL_INJ  (outputs[s][3]),
            .CTL_CHOP (outputs[s][2]),
            .CTL_TOUT (outputs[s][1]),
            .CTL_TLOOP(outputs[s][0])
        );
    end

    int failures = 0;
    int checks = 0;
    int cycles = 0;

    function automatic string source_name(input int s);
        return s == 0 ? "TMODE" : s == 1 ? "EN" : "READY";
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 40) $display("FAIL %0.1f ns: %s", $realtime, what);
    endtask

    // Every output must read exactly 0 under reset
    task automatic expect_open(input int s, input string what);
        checks++;
        if (outputs[s] !== 4'b0000)
            fail($sformatf("%s low, %s: outputs %b", source_name(s), what, outputs[s]));
    endtask

    task automatic set_reset(input int s, input logic level);
        case (s)
            0: tmode[s] = level;
            1: en[s] = level;
            default: ready[s] = level;
        endcase
    endtask

    task automatic release_all(input int s);
        tmode[s] = 1'b1;
        en[s] = 1'b1;
        ready[s] = 1'b1;
    endtask

    // Tester cycle with TDI changed at the falling edge
    task automatic cycle(input int s, input logic value);
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            $display("watchdog: more than %0d TCK cycles", CYCLE_LIMIT);
            $fatal(1, "cycle limit");
        end
        tdi[s] = value;
        #(HALF) tck[s] = 1'b1;
        #(HALF) tck[s] = 1'b0;
    endtask

    task automatic send_frame(input int s, input logic [1:0] mode);
        logic [11:0] bits;
        bits = {KEY, mode, ~mode};
        for (int i = 11; i >= 0; i--) cycle(s, bits[i]);
    endtask

    // Hold reset through clocks and frames, checking after every edge
    task automatic hold_reset(input int s, input string what);
        for (int m = 0; m < 4; m++) begin
            logic [11:0] bits;
            bits = {KEY, m[1:0], ~m[1:0]};
            for (int i = 11; i >= 0; i--) begin
                cycle(s, bits[i]);
                expect_open(s, what);
            end
        end
        repeat (4) begin
            cycle(s, 1'bx);
            expect_open(s, $sformatf("%s with TDI unknown", what));
        end
    endtask

    // Stop a run that never reaches its end
    initial begin
        #(CYCLE_LIMIT * PERIOD + 100000.0);
        $display("watchdog: simulated time past the cycle limit");
        $fatal(1, "time limit");
    end

    initial begin : run
        // Clock each controller with every other input unknown
        $display("reset: inputs unknown, then one reset input low");
        #1.0;
        for (int s = 0; s < SOURCES; s++) begin
            tck[s] = 1'b0;
            for (int i = 0; i < 3; i++) cycle(s, 1'bx);
        end

        // Assert each reset input alone and keep the rest unknown
        for (int s = 0; s < SOURCES; s++) begin
            set_reset(s, 1'b0);
            #1.0 expect_open(s, "others unknown, at once");
            hold_reset(s, "others unknown");
        end

        // Release with no frame and idle TDI
        for (int s = 0; s < SOURCES; s++) begin
            release_all(s);
            repeat (20) begin
                cycle(s, 1'b0);
                expect_open(s, "released, no frame");
            end
        end

        // Reset from every mode, then with the other inputs unknown
        $display("reset: from every mode and from the open gap");
        for (int s = 0; s < SOURCES; s++) begin
            for (int m = 1; m < 4; m++) begin
                release_all(s);
                send_frame(s, m[1:0]);
                repeat (2) cycle(s, 1'b0);
                checks++;
                if (outputs[s] === 4'b0000 || $isunknown(outputs[s]))
                    fail($sformatf("mode %0d not entered before reset, outputs %b", m, outputs[s]));

                set_reset(s, 1'b0);
                #1.0 expect_open(s, $sformatf("mode %0d, at once", m));
                hold_reset(s, $sformatf("mode %0d", m));

                for (int other = 0; other < SOURCES; other++)
                    if (other != s) begin
                        case (other)
                            0: tmode[s] = 1'bx;
                            1: en[s] = 1'bx;
                            default: ready[s] = 1'bx;
                        endcase
                    end
                hold_reset(s, $sformatf("mode %0d, others unknown", m));

                release_all(s);
                repeat (14) begin
                    cycle(s, 1'b0);
                    expect_open(s, $sformatf("mode %0d, released", m));
                end
            end

            // Assert reset inside the open period of a mode change
            release_all(s);
            send_frame(s, 2'b11);
            repeat (2) cycle(s, 1'b1);
            send_frame(s, 2'b01);
            #(HALF / 2.0) set_reset(s, 1'b0);
            #1.0 expect_open(s, "inside the open period");
            hold_reset(s, "inside the open period");
        end

        $display("reset: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
