// ILLUX controller testbench

`timescale 1ns / 1ps

module controller_tb;

    localparam realtime PERIOD = 50.0;
    localparam realtime HALF = PERIOD / 2.0;
    localparam realtime SETTLE = PERIOD / 4.0;

    localparam logic [7:0] KEY = 8'b1011_0100;

    localparam logic [1:0] NORMAL = 2'b00;
    localparam logic [1:0] GAIN   = 2'b01;
    localparam logic [1:0] QUIET  = 2'b10;
    localparam logic [1:0] LOOP   = 2'b11;

    localparam int RANDOM_SEQUENCES = 10000;
    localparam int unsigned SEED = 32'h2545_f491;
    localparam int READY_CYCLES = 400;
    localparam int HOLD_CYCLES = 400;
    localparam int CYCLE_LIMIT = 600000;

    // Tester pins and the channel
    real  iph = 0.0;
    real  outp, outn, test;
    logic en, ibias_on, tck, tdi, tmode;

    // Step the channel at 12.5 ns, a quarter of TCK's period and the shortest time between two changes of
    // the bench's inputs. The 50 ps step of the pattern benches would take hours over 300,000 cycles.
    illux_model #(.STEP_NS(12.5), .BOUND_STEP(1'b0)) dut (
        .iph     (iph),
        .en      (en),
        .ibias_on(ibias_on),
        .tck     (tck),
        .tdi     (tdi),
        .tmode   (tmode),
        .outp    (outp),
        .outn    (outn),
        .test    (test)
    );

    wire inj   = dut.controller.CTL_INJ;
    wire chop  = dut.controller.CTL_CHOP;
    wire tout  = dut.controller.CTL_TOUT;
    wire tloop = dut.controller.CTL_TLOOP;
    wire ready = dut.ready;

    wire [2:0] series = {inj, tout, tloop};
    wire       reset_active = !(tmode === 1'b1 && en === 1'b1 && ready === 1'b1);

    int failures = 0;
    int cycles = 0;
    string phase = "power-up";

    task automatic fail(input string what);
        failures++;
        if (failures <= 40) $display("FAIL %0.1f ns, %s: %s", $realtime, phase, what);
    endtask

    function automatic string mode_name(input logic [1:0] mode);
        case (mode)
            NORMAL:  return "NORMAL";
            GAIN:    return "GAIN";
            QUIET:   return "QUIET";
            LOOP:    return "LOOP";
            default: return "unknown";
        endcase
    endfunction

    // Reference frame detector
    logic [11:0] ref_window;
    int          ref_bits;
    logic [1:0]  ref_mode;
    logic [1:0]  ref_target;
    bit          ref_gap;
    bit          ref_chop_known;
    logic        ref_chop;
    bit          named[4];
    int          frames_seen = 0;

    function automatic bit is_frame(input logic [11:0] bits);
        return bits[11:4] == KEY && bits[1:0] == ~bits[3:2];
    endfunction

    task automatic reference_reset();
        ref_window = '0;
        ref_bits = 0;
        ref_mode = NORMAL;
        ref_target = NORMAL;
        ref_gap = 0;
        ref_chop_known = 0;
    endtask

    task automatic reference_edge(input logic bit_in);
        ref_window = {ref_window[10:0], bit_in};
        if (ref_bits < 12) ref_bits++;
        if (ref_gap) begin
            ref_mode = ref_target;
            ref_gap = 0;
        end else if (ref_bits == 12 && is_frame(ref_window)) begin
            frames_seen++;
            named[ref_window[3:2]] = 1;
            if (ref_window[3:2] != ref_mode) begin
                ref_target = ref_window[3:2];
                ref_gap = 1;
            end
        end
    endtask

    // Clear the reference as soon as any reset input falls
    always @(reset_active) if (reset_active) reference_reset();

    // Compare the outputs with the reference a quarter period after each rising edge
    int false_unlocks = 0;
    bit counting_unlocks = 0;
    bit sequence_unlocked;

    always @(posedge tck) begin : check_edge
        logic [3:0] expected;
        logic [3:0] seen;
        logic [1:0] decoded;
        logic       bit_in;

        bit_in = tdi;
        if (reset_active) reference_reset();
        else reference_edge(bit_in);

        #(SETTLE);
        seen = {inj, chop, tout, tloop};
        if (ref_gap || ref_mode == NORMAL) expected = 4'b0000;
        else if (ref_mode == GAIN) expected = 4'b1010;
        else if (ref_mode == QUIET) expected = 4'b0010;
        else expected = 4'b0001;

        if ($isunknown(seen)) begin
            fail($sformatf("unknown output %b", seen));
        end else if ({seen[3], seen[1:0]} != {expected[3], expected[1:0]}) begin
            fail($sformatf("outputs %b, expected %b (%s%s)", seen, expected,
                           ref_gap ? "gap before " : "", mode_name(ref_gap ? ref_target : ref_mode)));
        end else if (!ref_gap && ref_mode == GAIN) begin
            if (ref_chop_known && seen[2] == ref_chop) fail("chop missed a rising edge");
            ref_chop = seen[2];
            ref_chop_known = 1;
        end else if (seen[2] !== 1'b0) begin
            fail("chop high outside GAIN");
        end
        if (ref_gap || ref_mode != GAIN) ref_chop_known = 0;

        // Count a mode shown at the outputs that no valid frame named
        decoded = seen[3] ? GAIN : seen[0] ? LOOP : seen[1] ? QUIET : NORMAL;
        if (counting_unlocks && !$isunknown(seen) && decoded != NORMAL && !named[decoded]
                && !sequence_unlocked) begin
            sequence_unlocked = 1;
            false_unlocks++;
            fail($sformatf("%s accepted without a valid frame", mode_name(decoded)));
        end
    end

    // Outputs move only on a rising edge of TCK or when reset falls
    realtime last_rise = -1.0;
    always @(posedge tck) last_rise = $realtime;

    // Judge each change 1 ps later, once every output has settled
    always @(inj or chop or tout or tloop) begin : edge_monitor
        realtime moved;
        moved = $realtime;
        #0.001;
        if (moved != last_rise && !(reset_active && {inj, chop, tout, tloop} === 4'b0000))
            fail($sformatf("outputs moved to %b away from a rising edge", {inj, chop, tout, tloop}));
    end

    // Break before make between the series switches
    logic [2:0] series_before = 3'b000;
    realtime    open_since = 0.0;
    bit         opened = 0;
    realtime    close_time = -1.0;
    realtime    min_gap = 1.0e9;
    int         gaps = 0;

    always @(series) begin
        if ((series & ~series_before) != 3'b000 && $realtime != close_time) begin
            close_time = $realtime;
            if (series_before != 3'b000) begin
                fail($sformatf("switch closed while %b still closed", series_before));
            end else if (opened) begin
                gaps++;
                if ($realtime - open_since < min_gap) min_gap = $realtime - open_since;
                if ($realtime - open_since < PERIOD)
                    fail($sformatf("break before make gap %0.1f ns", $realtime - open_since));
            end
        end
        if (series === 3'b000 && series_before != 3'b000) begin
            open_since = $realtime;
            opened = 1;
        end
        series_before = series;
    end

    // Tester cycle with TDI changed at the falling edge
    task automatic cycle(input logic value);
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            $display("watchdog: more than %0d TCK cycles", CYCLE_LIMIT);
            $fatal(1, "cycle limit");
        end
        tdi = value;
        #(HALF) tck = 1'b1;
        #(HALF) tck = 1'b0;
    endtask

    task automatic idle(input int count, input logic value);
        repeat (count) cycle(value);
    endtask

    function automatic logic [11:0] frame_bits(input logic [1:0] mode);
        return {KEY, mode, ~mode};
    endfunction

    task automatic send_bits(input logic [11:0] bits, input int count);
        for (int i = count - 1; i >= 0; i--) cycle(bits[i]);
    endtask

    task automatic send_frame(input logic [1:0] mode);
        send_bits(frame_bits(mode), 12);
    endtask

    task automatic drop_tmode(input int count);
        tmode = 1'b0;
        idle(count, 1'b0);
        tmode = 1'b1;
    endtask

    task automatic enter(input logic [1:0] mode);
        send_frame(mode);
        idle(3, 1'b0);
        if (ref_mode != mode) fail($sformatf("reference not in %s", mode_name(mode)));
    endtask

    // Pick idle levels around a pattern that complete no frame with it
    function automatic bit stays_refused(input logic [11:0] bits, input int count,
                                         input logic lead, input logic tail);
        logic [11:0] window;
        window = {12{lead}};
        for (int i = count - 1; i >= 0; i--) begin
            window = {window[10:0], bits[i]};
            if (is_frame(window)) return 0;
        end
        repeat (13) begin
            window = {window[10:0], tail};
            if (is_frame(window)) return 0;
        end
        return 1;
    endfunction

    task automatic expect_refused(input logic [11:0] bits, input int count, input string what);
        logic [1:0] held;
        int         choice;

        held = ref_mode;
        choice = -1;
        for (int i = 3; i >= 0; i--) if (stays_refused(bits, count, i[1], i[0])) choice = i;
        if (choice < 0) begin
            fail($sformatf("bench error, no idle level keeps %s refused", what));
            return;
        end
        idle(12, choice[1]);
        send_bits(bits, count);
        idle(13, choice[0]);
        if (ref_mode != held || ref_gap)
            fail($sformatf("bench error, %s completed a frame", what));
    endtask

    task automatic check_named(input logic [1:0] held, input string what);
        if (ref_mode != held) fail($sformatf("%s left %s", what, mode_name(held)));
    endtask

    // Draw from a fixed-seed xorshift, the same in any simulator
    int unsigned random_state = SEED;

    function automatic int unsigned next_random();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction
    realtime first_chop_rise, last_chop_rise;
    int chop_rises;
    bit counting_chop = 0;

    always @(posedge chop) if (counting_chop) begin
        if (chop_rises == 0) first_chop_rise = $realtime;
        last_chop_rise = $realtime;
        chop_rises++;
    end

    // Stop a run that never reaches its end
    initial begin
        #(CYCLE_LIMIT * PERIOD + 100000.0);
        $display("watchdog: simulated time past the cycle limit");
        $fatal(1, "time limit");
    end

    initial begin : run
        string params;
        bit pairs_done[4][4];
        int refused;
        int bit_count;
        int key_at;
        logic [11:0] bits;
        real chop_mhz;

        if (!$value$plusargs("model_params=%s", params)) begin
            $display("no +model_params given");
            $fatal(1, "no model parameters");
        end
        reference_reset();
        foreach (named[i]) named[i] = 0;
        sequence_unlocked = 0;

        // Raise the supply with TMODE and EN high and no bias current
        #1.0;
        $display("power-up: TMODE and EN high, READY low");
        tck = 1'b0;
        tdi = 1'b0;
        tmode = 1'b1;
        en = 1'b1;
        ibias_on = 1'b0;
        #(SETTLE);
        if ({inj, chop, tout, tloop} !== 4'b0000)
            fail($sformatf("outputs %b before any clock", {inj, chop, tout, tloop}));

        // Send frames while READY is low
        for (int m = 0; m < 4; m++) begin
            send_frame(m[1:0]);
            idle(2, 1'b0);
        end
        if (ready !== 1'b0) fail("READY high without the bias current");

        // Bring up the bias current and wait for READY
        ibias_on = 1'b1;
        for (int i = 0; i < READY_CYCLES && ready !== 1'b1; i++) cycle(1'b0);
        if (ready !== 1'b1) begin
            fail($sformatf("READY still low after %0d cycles", READY_CYCLES));
            $display("failures = %0d", failures);
            $finish;
        end
        $display("power-up: READY high at %0.1f ns", $realtime);
        idle(20, 1'b0);
        idle(20, 1'b1);

        // Enter and leave every mode from every other
        phase = "mode pairs";
        $display("mode pairs: every change between the four modes");
        foreach (pairs_done[a, b]) pairs_done[a][b] = 0;
        for (int a = 0; a < 4; a++) begin
            for (int b = 0; b < 4; b++) begin
                if (a == b) continue;
                if (ref_mode != a[1:0]) enter(a[1:0]);
                idle(6, 1'b1);
                enter(b[1:0]);
                idle(6, 1'b0);
                if (ref_mode == b[1:0]) pairs_done[a][b] = 1;
            end
        end
        for (int a = 0; a < 4; a++)
            for (int b = 0; b < 4; b++)
                if (a != b && !pairs_done[a][b])
                    fail($sformatf("change %s to %s not made", mode_name(a[1:0]), mode_name(b[1:0])));

        // Repeat a frame of the mode already held
        for (int m = 0; m < 4; m++) begin
            enter(m[1:0]);
            send_frame(m[1:0]);
            idle(4, 1'b0);
        end

        // Refuse bad frames from every held mode
        phase = "refused frames";
        $display("refused frames: wrong keys, wrong complements, short frames");
        refused = 0;
        for (int h = 0; h < 4; h++) begin
            enter(h[1:0]);
            for (int c = 0; c < 4; c++) begin
                if (c == h) continue;

                // Flip each key bit, then the whole key
                for (int k = 0; k < 8; k++) begin
                    bits = frame_bits(c[1:0]) ^ (12'h010 << k);
                    expect_refused(bits, 12, "a wrong key");
                    check_named(h[1:0], "a wrong key");
                    refused++;
                end
                expect_refused({~KEY, c[1:0], ~c[1:0]}, 12, "an inverted key");
                check_named(h[1:0], "an inverted key");
                refused++;

                // Send every complement but the right one
                for (int w = 0; w < 4; w++) begin
                    if (w[1:0] == ~c[1:0]) continue;
                    expect_refused({KEY, c[1:0], w[1:0]}, 12, "a wrong complement");
                    check_named(h[1:0], "a wrong complement");
                    refused++;
                end

                // Cut the frame short at its end
                for (int n = 1; n < 12; n++) begin
                    bits = frame_bits(c[1:0]) >> (12 - n);
                    expect_refused(bits, n, "a truncated frame");
                    check_named(h[1:0], "a truncated frame");
                    refused++;
                end

                // Leave out one bit inside the frame
                for (int d = 0; d < 12; d++) begin
                    bits = frame_bits(c[1:0]);
                    bits = ((bits >> (d + 1)) << d) | (bits & ((12'h1 << d) - 1));
                    expect_refused(bits, 11, "a frame with a bit left out");
                    check_named(h[1:0], "a frame with a bit left out");
                    refused++;
                end
            end
        end
        $display("refused frames: %0d sent", refused);

        // Split a frame by dropping TMODE, for a cycle and inside one
        phase = "split frames";
        $display("split frames: TMODE dropped in mid-frame");
        for (int c = 1; c < 4; c++) begin
            for (int cut = 1; cut < 12; cut++) begin
                enter(LOOP);
                bits = frame_bits(c[1:0]);
                send_bits(bits >> (12 - cut), cut);
                drop_tmode(1);
                send_bits(bits, 12 - cut);
                idle(13, 1'b0);
                check_named(NORMAL, "a frame split by TMODE");

                enter(QUIET);
                send_bits(bits >> (12 - cut), cut);
                tmode = 1'b0;
                #(HALF / 2.0) tmode = 1'b1;
                send_bits(bits, 12 - cut);
                idle(13, 1'b0);
                check_named(NORMAL, "a frame split by a short TMODE pulse");
            end
        end

        // Hold GAIN while TDI idles and carries traffic
        phase = "gain hold";
        $display("gain hold: %0d cycles high, %0d low, %0d of traffic", HOLD_CYCLES, HOLD_CYCLES, HOLD_CYCLES);
        enter(GAIN);
        chop_rises = 0;
        counting_chop = 1;
        idle(HOLD_CYCLES, 1'b1);
        idle(HOLD_CYCLES, 1'b0);
        for (int i = 0; i < HOLD_CYCLES; i++) begin
            logic value;
            value = next_random() & 1;
            if (is_frame({ref_window[10:0], value})) value = ~value;
            cycle(value);
        end
        counting_chop = 0;
        if (ref_mode != GAIN || !inj || !tout) fail("GAIN not held");
        if (chop_rises != 3 * HOLD_CYCLES / 2)
            fail($sformatf("%0d chop rises in %0d cycles", chop_rises, 3 * HOLD_CYCLES));
        chop_mhz = 1.0e3 * (chop_rises - 1) / (last_chop_rise - first_chop_rise);
        if (chop_mhz < 9.999 || chop_mhz > 10.001) fail($sformatf("chop at %0.3f MHz", chop_mhz));
        $display("gain hold: %0d chop rises, %0.3f MHz with TCK at %0.1f MHz", chop_rises, chop_mhz, 1.0e3 / PERIOD);

        // Random traffic, each sequence after a reset by TMODE
        phase = "random";
        $display("random: %0d sequences, seed %0h", RANDOM_SEQUENCES, SEED);
        counting_unlocks = 1;
        for (int s = 0; s < RANDOM_SEQUENCES; s++) begin
            drop_tmode(1);
            foreach (named[i]) named[i] = 0;
            sequence_unlocked = 0;
            bit_count = 16 + next_random() % 25;
            key_at = next_random() % 16;
            for (int i = 0; i < bit_count; i++) begin
                if (i == key_at && i + 8 <= bit_count) begin
                    send_bits({4'b0, KEY}, 8);
                    i += 7;
                end else begin
                    cycle(next_random() & 1);
                end
            end
            idle(2, 1'b0);
            if ((s + 1) % 2000 == 0)
                $display("random: %0d sequences, %0d valid frames, %0d false unlocks", s + 1, frames_seen, false_unlocks);
        end

        // Report
        phase = "end";
        $display("break before make: %0d gaps, shortest %0.1f ns", gaps, min_gap);
        $display("bench: %0d TCK cycles", cycles);
        $display("min_gap_ns = %0.1f", min_gap);
        $display("chop_mhz = %0.3f", chop_mhz);
        $display("false_unlocks = %0d", false_unlocks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
