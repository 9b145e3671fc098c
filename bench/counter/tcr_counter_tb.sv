// ----------------------------------------------------------------------------
// tcr_counter_tb.sv  self-checking testbench of the reciprocal counter
// ----------------------------------------------------------------------------

`timescale 1ns / 100fs

module tcr_counter_tb;

    localparam int  DISCARD  = 2;
    localparam int  PERIODS  = 128;
    localparam int  FULL     = 16383;
    localparam int  WATCHDOG = 1 << 15;
    localparam real CLOCK_NS = 10.0;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        test  = 1'b0;
    logic        osc_s = 1'b0;
    logic        osc_r = 1'b0;
    logic [13:0] count_s, count_r;
    logic        done, overflow, step, tsel, tstep, en;

    tcr_counter #(.PERIODS(PERIODS), .DISCARD(DISCARD), .WIDTH(14)) dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .test     (test),
        .osc_s    (osc_s),
        .osc_r    (osc_r),
        .count_s  (count_s),
        .count_r  (count_r),
        .done     (done),
        .overflow (overflow),
        .step     (step),
        .tsel     (tsel),
        .tstep    (tstep),
        .en       (en)
    );

    // ------------------------------------------------------------------------
    // Count clock
    // ------------------------------------------------------------------------
    // Rising edges sit half a picosecond after the trains' clock grid. Train
    // edges lie on whole picoseconds, so none ties with a clock edge and no
    // sample depends on the simulator's event order.
    initial begin
        #0.0005;
        forever begin
            clk = 1'b1;
            #5;
            clk = 1'b0;
            #5;
        end
    end

    // ------------------------------------------------------------------------
    // Oscillators
    // ------------------------------------------------------------------------
    // Both start from rest when en rises and stop low when it falls, as the
    // channel's latches do. Train times count from the clock edge of en.
    int      rise_s[$], fall_s[$], rise_r[$], fall_r[$];
    realtime origin, close_s, close_r;

    always @(posedge en) begin : sensor_player
        origin = $realtime - 0.0005;
        for (int index = 0; index < rise_s.size(); index++) begin
            #(origin + rise_s[index] * 1e-3 - $realtime) osc_s = 1'b1;
            if (index == DISCARD + PERIODS) close_s = $realtime;
            #(origin + fall_s[index] * 1e-3 - $realtime) osc_s = 1'b0;
        end
    end

    always @(posedge en) begin : reference_player
        origin = $realtime - 0.0005;
        for (int index = 0; index < rise_r.size(); index++) begin
            #(origin + rise_r[index] * 1e-3 - $realtime) osc_r = 1'b1;
            if (index == DISCARD + PERIODS) close_r = $realtime;
            #(origin + fall_r[index] * 1e-3 - $realtime) osc_r = 1'b0;
        end
    end

    always @(negedge en) begin
        disable sensor_player;
        disable reference_player;
        osc_s = 1'b0;
        osc_r = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    string name;
    int    conversion_index;
    int    checks, failures, case_failures;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            case_failures++;
            $display("FAIL %s conversion %0d: %s", name, conversion_index, what);
        end
    endtask

    // A window of W clock periods, taken from the train as written, reads
    // floor(W) or ceil(W), and a word past FULL reads FULL. A window that
    // never closes reads FULL once the watchdog ends the conversion. Every
    // word of FULL must come with overflow.
    function automatic bit word_ok(input int word, input real expected);
        int low, high;
        if (expected < 0) return word == FULL;
        low  = $floor(expected) > FULL ? FULL : int'($floor(expected));
        high = $ceil(expected) > FULL ? FULL : int'($ceil(expected));
        return word == low || word == high;
    endfunction

    // ------------------------------------------------------------------------
    // One conversion
    // ------------------------------------------------------------------------
    task automatic convert(input bit test_level, input bit tstep_expected, input int extra_ps,
                           input real word_s, input real word_r);
        bit      rose, extra_sent, en_dropped, tsel_wrong, tstep_wrong, stopped;
        int      cycles;
        realtime done_time, closed;

        close_s = -1.0;
        close_r = -1.0;
        stopped = word_s < 0 || word_r < 0;

        // Start and its handshake
        @(negedge clk);
        test  = test_level;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        rose  = en;
        if (!rose) begin
            @(negedge clk);
            rose = en;
        end
        check(rose, "en did not rise within two cycles of start");

        // Run to done
        cycles      = 1;
        extra_sent  = extra_ps < 0;
        en_dropped  = 1'b0;
        tsel_wrong  = 1'b0;
        tstep_wrong = 1'b0;
        while (!done && cycles < WATCHDOG + 64) begin
            if (!en) en_dropped = 1'b1;
            if (tsel !== test_level) tsel_wrong = 1'b1;
            if (tstep !== tstep_expected) tstep_wrong = 1'b1;
            start = !extra_sent && $realtime >= origin + extra_ps * 1e-3;
            if (start) extra_sent = 1'b1;
            @(negedge clk);
            start = 1'b0;
            cycles++;
        end
        done_time = $realtime - CLOCK_NS / 2;

        check(extra_sent, "the extra start pulse was never sent");
        check(!en_dropped, "en fell before done");
        check(!tsel_wrong, $sformatf("tsel left %0b during the conversion", test_level));
        check(!tstep_wrong, $sformatf("tstep left %0b during the conversion", tstep_expected));
        check(done === 1'b1, $sformatf("no done within %0d cycles", cycles));

        if (done === 1'b1) begin
            // Handshake at done
            check(en === 1'b0, "en high with done");
            if (stopped) begin
                check(cycles >= WATCHDOG - 2 && cycles <= WATCHDOG + 2,
                      $sformatf("watchdog ended the conversion after %0d cycles", cycles));
            end else begin
                // Two synchronizer flops, the edge flop and the control flop put
                // done on the fourth clock edge after the later closing edge
                closed = close_s > close_r ? close_s : close_r;
                check(close_s >= 0 && close_r >= 0 && done_time > closed, "done before both windows closed");
                check(close_s < 0 || close_r < 0 || done_time > closed + 3 * CLOCK_NS && done_time <= closed + 4 * CLOCK_NS,
                      $sformatf("done %.1f ns after the later window closed", done_time - closed));
            end

            // Words and flags
            check(word_ok(count_s, word_s), $sformatf("count_s %0d for a window of %.4f clock periods", count_s, word_s));
            check(word_ok(count_r, word_r), $sformatf("count_r %0d for a window of %.4f clock periods", count_r, word_r));
            check(overflow === (stopped || count_s == FULL || count_r == FULL),
                  $sformatf("overflow %0b with words %0d and %0d", overflow, count_s, count_r));
            check(tsel === test_level && tstep === tstep_expected && step === tstep_expected,
                  $sformatf("tsel %0b tstep %0b step %0b at done", tsel, tstep, step));
        end

        $display("result %s %0d %0d %0d %0b %.4f %.4f", name, conversion_index, count_s, count_r, overflow,
                 word_s, word_r);

        repeat (8) @(negedge clk);
    endtask

    // ------------------------------------------------------------------------
    // Cases file
    // ------------------------------------------------------------------------
    int                file;
    string             path, keyword;
    logic [8*256-1:0]  line;

    // Icarus 12 reads lines only into a vector, so lines are kept as one
    // and the first character is found from the top byte down
    function automatic logic [7:0] first_character(input logic [8*256-1:0] text);
        first_character = 8'd0;
        for (int index = 255; index >= 0; index--)
            if (first_character == 8'd0) first_character = text[8 * index +: 8];
    endfunction

    task automatic next_line();
        bit         found = 1'b0;
        logic [7:0] first;
        while (!found && !$feof(file)) begin
            line = '0;
            if ($fgets(line, file) == 0) line = '0;
            first = first_character(line);
            found = first != 8'd0 && first != "#" && first != "\n";
        end
        if (!found) line = '0;
    endtask

    task automatic fatal(input string what);
        $display("ERROR %s: %s", path, what);
        $fatal(1);
    endtask

    // Icarus cannot pass queues to a task, so the oscillator is picked here
    task automatic read_train(input int edges, input bit sensor);
        int rise, fall;
        if (sensor) begin
            rise_s.delete();
            fall_s.delete();
        end else begin
            rise_r.delete();
            fall_r.delete();
        end
        repeat (edges) begin
            next_line();
            if ($sscanf(line, "%d %d", rise, fall) != 2) fatal($sformatf("bad edge line: %0s", line));
            if (sensor) begin
                rise_s.push_back(rise);
                fall_s.push_back(fall);
            end else begin
                rise_r.push_back(rise);
                fall_r.push_back(fall);
            end
        end
    endtask

    initial begin
        int  clock_ps, conversions, cases;
        int  test_level, tstep_expected, extra_ps, edges_s, edges_r;
        real word_s, word_r;

        if (!$value$plusargs("cases=%s", path)) begin
            $display("ERROR no +cases=FILE");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) fatal("cannot open");

        next_line();
        if ($sscanf(line, "%s %d", keyword, clock_ps) != 2 || keyword != "clock_ps" || clock_ps != 10000)
            fatal($sformatf("expected 'clock_ps 10000', found %0s", line));

        cases = 0;
        next_line();
        while (line != '0) begin
            if ($sscanf(line, "%s %s %d", keyword, name, conversions) != 3 || keyword != "case")
                fatal($sformatf("expected a case line, found %0s", line));
            case_failures = 0;

            // Each case starts from reset, asserted between clock edges
            #3.2 rst_n = 1'b0;
            repeat (3) @(negedge clk);
            rst_n = 1'b1;

            for (conversion_index = 1; conversion_index <= conversions; conversion_index++) begin
                next_line();
                if ($sscanf(line, "%s %d %d %d %f %f %d %d", keyword, test_level, tstep_expected, extra_ps,
                            word_s, word_r, edges_s, edges_r) != 8 || keyword != "conversion")
                    fatal($sformatf("expected a conversion line, found %0s", line));
                read_train(edges_s, 1'b1);
                read_train(edges_r, 1'b0);
                convert(test_level[0], tstep_expected[0], extra_ps, word_s, word_r);
            end

            $display("case %s conversions %0d failures %0d", name, conversions, case_failures);
            cases++;
            next_line();
        end

        $fclose(file);
        $display("end cases %0d checks %0d failures %0d", cases, checks, failures);
        $finish;
    end

endmodule
