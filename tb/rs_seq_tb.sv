`timescale 1ns / 1ps

// rs_seq at 16 MHz driving the channel's real-number model, 30 mV input offset
module rs_seq_tb;

    localparam real PERIOD  = 62.5;
    localparam real LOOK    = 5.0;
    localparam real OFFSET  = 30.0e-3;
    localparam real SETTLED = 20.0e-3;
    localparam real PI      = 3.14159265358979;

    // stimulus
    logic       clk = 1'b0;
    bit         clock_on = 1'b1;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic [2:0] gain = 3'd0;
    logic [7:0] acq_cycles = 8'd56;
    real        tone_amplitude = 0.0;
    real        tone_frequency = 500.0e3;
    real        vin = OFFSET;

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    always begin
        #(1.0);
        vin = OFFSET + tone_amplitude * $sin(2.0 * PI * tone_frequency * $realtime * 1.0e-9);
    end

    // sequencer and channel
    logic       pd, acq, g2, ready;
    logic [3:0] g1;
    real        vout;

    rs_seq dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .en        (en),
        .gain      (gain),
        .acq_cycles(acq_cycles),
        .pd        (pd),
        .acq       (acq),
        .g1        (g1),
        .g2        (g2),
        .ready     (ready)
    );

    rs_model channel (
        .pd  (pd),
        .acq (acq),
        .g1  (g1),
        .g2  (g2),
        .vin (vin),
        .vout(vout)
    );

    // Every check counts in checks; one that fails prints a line and counts in failures.
    int    checks = 0;
    int    failures = 0;
    string case_name = "reset";

    function automatic void check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %0.4f us, %s: %s", $realtime / 1000.0, case_name, what);
        end
    endfunction

    // gain lines of a code, {g1, g2}; 6 and 7 are taken as 5
    function automatic logic [4:0] lines(input logic [2:0] code);
        case (code)
            3'd0:    return 5'b0001_0;
            3'd1:    return 5'b0010_0;
            3'd2:    return 5'b0100_0;
            3'd3:    return 5'b1000_0;
            3'd4:    return 5'b0100_1;
            default: return 5'b1000_1;
        endcase
    endfunction

    function automatic bit valid_lines(input logic [4:0] value);
        for (int code = 0; code < 6; code++)
            if (value === lines(code)) return 1'b1;
        return 1'b0;
    endfunction

    function automatic int target(input logic [7:0] cycles);
        return (cycles == 8'd0) ? 1 : int'(cycles);
    endfunction

    // events on the outputs
    real t_pd_fall = -1.0, t_acq_rise = -1.0, t_acq_fall = -1.0;
    real t_ready_rise = -1.0, t_lines = -1.0, t_clk = -1.0;
    int  acq_rises = 0, ready_rises = 0, line_changes = 0, gclk_edges = 0;

    always @(negedge pd)    t_pd_fall = $realtime;
    always @(posedge acq)   begin t_acq_rise = $realtime; acq_rises++; end
    always @(negedge acq)   t_acq_fall = $realtime;
    always @(posedge ready) begin t_ready_rise = $realtime; ready_rises++; end
    always @(g1 or g2)      begin t_lines = $realtime; line_changes++; end
    always @(posedge clk)   t_clk = $realtime;

    // largest output since the last wake
    real acquisition_peak = 0.0;
    always begin
        #(1.0);
        if (pd) acquisition_peak = 0.0;
        else if (vout > acquisition_peak) acquisition_peak = vout;
        else if (-vout > acquisition_peak) acquisition_peak = -vout;
    end

    logic [4:0] lines_at_wake;
    always @(negedge pd) begin
        #(LOOK);
        lines_at_wake = {g1, g2};
    end

    // the gated clock, which every flop uses, never rises but with clk
    bit rules_on = 1'b0;
    bit gclk_rose = 1'b0;
    always @(posedge dut.gclk) begin
        gclk_edges++;
        gclk_rose = 1'b1;
        if (rules_on) check(t_clk == $realtime, "the gated clock rose without a clock edge");
    end

    // Rules checked at every clock edge, whatever the case, 5 ns after the edge. en_seen and
    // gain_seen hold the inputs just before this edge ([0]) and the edges before it, so the
    // bench never moves an input within a nanosecond of an edge.
    logic [5:0] en_seen = '0;
    logic [2:0] gain_seen [6] = '{3'd0, 3'd0, 3'd0, 3'd0, 3'd0, 3'd0};
    logic       pd_last = 1'b1;
    logic [4:0] lines_last = 5'b0001_0;
    bit         counting = 1'b0;
    int         since_start = 0;

    always @(posedge clk) begin
        logic [7:0] outputs;
        logic [4:0] now_lines;
        bit         start, changed, from_input;

        en_seen = {en_seen[4:0], en};
        for (int i = 5; i > 0; i--) gain_seen[i] = gain_seen[i - 1];
        gain_seen[0] = gain;
        #(LOOK);

        now_lines = {g1, g2};
        if (rules_on) begin
            // Icarus 13 reads $isunknown of a concatenation as 1, so the word is built first
            outputs = {pd, acq, g1, g2, ready};
            check(!$isunknown(outputs), $sformatf("an output is unknown: %b", outputs));

            // power-down follows en through two flip-flops
            check(pd == !en_seen[2], $sformatf("pd is %b with en %b two edges back", pd, en_seen[2]));
            if (pd) check(acq && !ready, "acq low or ready high in power-down");
            check(ready == (!pd && !acq), "ready is not exactly receive");

            // no flop is clocked once en has been low for four edges
            if (en_seen[3:0] == 4'b0000) check(!gclk_rose, "a flop was clocked in power-down");

            // gain lines: a valid code, from the input, after two equal samples
            check(valid_lines(now_lines), $sformatf("g1 %b, g2 %b is no code", g1, g2));
            changed = (now_lines !== lines_last);
            if (!pd) begin
                if (gain_seen[2] == gain_seen[3])
                    check(now_lines == lines(gain_seen[2]),
                          $sformatf("g1 %b, g2 %b with code %0d on the input", g1, g2, gain_seen[2]));
                else if (!pd_last)
                    check(!changed, "the gain lines moved on a single sample");
                if (changed) begin
                    from_input = 1'b0;
                    for (int i = 1; i < 5; i++)
                        if (now_lines == lines(gain_seen[i])) from_input = 1'b1;
                    check(from_input, $sformatf("g1 %b, g2 %b was never on the input", g1, g2));
                end
            end

            // acquisition: exactly the programmed count from a wake or a change of gain
            start = (pd_last && !pd) || (!pd && !pd_last && changed);
            if (pd) counting = 1'b0;
            else if (start) begin
                counting = 1'b1;
                since_start = 0;
            end else if (counting) since_start++;
            if (!pd && counting)
                check(acq == (since_start < target(acq_cycles)),
                      $sformatf("acq %b %0d edges after the last wake or change of gain", acq, since_start));
        end

        pd_last = pd;
        lines_last = now_lines;
        gclk_rose = 1'b0;
    end

    // helpers
    task automatic edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    // the given time after the next clock edge
    task automatic after_edge(input real delay);
        @(posedge clk);
        #(delay);
    endtask

    task automatic wait_ready(input int limit);
        for (int i = 0; i < limit && !ready; i++) @(posedge clk);
        #(LOOK);
    endtask

    // the output stays within 20 mV of zero at every edge for the given clocks
    task automatic expect_settled(input int count);
        real worst = 0.0;
        for (int i = 0; i < count; i++) begin
            @(posedge clk);
            #(LOOK);
            if (vout > worst) worst = vout;
            if (-vout > worst) worst = -vout;
        end
        check(worst <= SETTLED, $sformatf("output %0.2f mV from zero after ready", worst * 1.0e3));
    endtask

    // largest and smallest output within the given time, looked at every nanosecond
    task automatic output_range(input int span, output real largest, output real smallest);
        largest = vout;
        smallest = vout;
        repeat (span) begin
            #(1.0);
            if (vout > largest) largest = vout;
            if (vout < smallest) smallest = vout;
        end
    endtask

    // en low and the block back in power-down with its gate closed
    task automatic sleep();
        after_edge(20.0);
        en = 1'b0;
        edges(6);
        #(LOOK);
        check(pd && acq && !ready, "not back in power-down");
    endtask

    // a wake from power-down: pd after the synchroniser, acquisition for the count, ready
    task automatic wake(input logic [7:0] cycles, input real phase, input bit settle);
        real t_en;
        int  rises, readies;
        acq_cycles = cycles;
        after_edge(phase);
        en = 1'b1;
        t_en = $realtime;
        rises = acq_rises;
        readies = ready_rises;
        edges(4);
        #(LOOK);
        check(!pd && t_pd_fall > t_en, "pd did not fall within three clocks of en");
        check(t_pd_fall - t_en > 2.0 * PERIOD && t_pd_fall - t_en <= 3.0 * PERIOD,
              $sformatf("pd fell %0.2f ns after en", t_pd_fall - t_en));
        check(lines_at_wake == lines(gain),
              $sformatf("g1 %b, g2 %b at the wake with code %0d", lines_at_wake[4:1], lines_at_wake[0], gain));
        wait_ready(target(cycles) + 4);
        check(ready, "ready did not rise");
        check(t_acq_fall > t_pd_fall && t_acq_fall - t_pd_fall > (target(cycles) - 0.5) * PERIOD
              && t_acq_fall - t_pd_fall < (target(cycles) + 0.5) * PERIOD,
              $sformatf("acquisition lasted %0.2f clocks for %0d", (t_acq_fall - t_pd_fall) / PERIOD, cycles));
        check(t_ready_rise == t_acq_fall, "ready did not rise as acq fell");
        check(acq_rises == rises && ready_rises == readies + 1, "acquisition restarted during the wake");
        check({g1, g2} == lines(gain), $sformatf("g1 %b, g2 %b in receive with code %0d", g1, g2, gain));
        if (settle) expect_settled(56);
    endtask

    // a change of code while enabled: acquisition restarts with the new lines and counts again
    task automatic change_gain(input logic [2:0] code, input real phase);
        real t_change, t_start;
        int  rises, changes;
        rises = acq_rises;
        changes = line_changes;
        after_edge(phase);
        gain = code;
        t_change = $realtime;
        edges(5);
        #(LOOK);
        check(acq_rises == rises + 1 || (acq && acq_rises == rises), "acquisition did not restart");
        check(!ready, "ready stayed high through a change of gain");
        check({g1, g2} == lines(code), $sformatf("g1 %b, g2 %b after a change to code %0d", g1, g2, code));
        check(line_changes == changes + 1, $sformatf("%0d changes of the gain lines", line_changes - changes));
        t_start = t_lines;
        check(t_start - t_change > 3.0 * PERIOD && t_start - t_change <= 4.0 * PERIOD,
              $sformatf("the lines moved %0.2f ns after the input", t_start - t_change));
        check(acq_rises == rises || t_acq_rise == t_start, "acq rose apart from the gain lines");
        wait_ready(target(acq_cycles) + 2);
        check(ready, "ready did not rise after the change");
        check(t_acq_fall - t_start > (target(acq_cycles) - 0.5) * PERIOD
              && t_acq_fall - t_start < (target(acq_cycles) + 0.5) * PERIOD,
              $sformatf("acquisition at the new code lasted %0.2f clocks for %0d",
                        (t_acq_fall - t_start) / PERIOD, acq_cycles));
    endtask

    // no restart and no move of the gain lines within ten clocks
    task automatic expect_nothing(input logic [2:0] code);
        int  rises, changes;
        rises = acq_rises;
        changes = line_changes;
        after_edge(20.0);
        gain = code;
        edges(10);
        #(LOOK);
        check(acq_rises == rises && ready, $sformatf("code %0d restarted acquisition", code));
        check(line_changes == changes, $sformatf("code %0d moved the gain lines", code));
    endtask

    // the tone's gain in receive against 6 dB a code
    task automatic expect_tone_gain(input logic [2:0] code);
        real largest, smallest, error_db;
        tone_amplitude = 10.0e-3;
        #(3000.0);
        output_range(2000, largest, smallest);
        tone_amplitude = 0.0;
        error_db = 20.0 * $log10((largest - smallest) / 2.0 / 10.0e-3) - 6.0 * code;
        check(error_db > -0.5 && error_db < 0.5, $sformatf("tone gain %0.2f dB off at code %0d", error_db, code));
        #(2000.0);
    endtask

    // cases
    real toggle_spans [11] = '{5.3, 1.2, 3.7, 2.4, 70.6, 1.1, 64.5, 3.2, 0.6, 2.9, 75.0};

    initial begin
        logic [4:0] seen [$];
        int rises, readies, count;

        #(5.0);
        rst_n = 1'b0;
        #(200.0);
        check(pd === 1'b1 && acq === 1'b1 && ready === 1'b0 && {g1, g2} === lines(0),
              "outputs not at their reset values");
        after_edge(20.0);
        rst_n = 1'b1;
        edges(4);
        rules_on = 1'b1;

        // wake at each count, en at different phases of the clock
        case_name = "wake, code 5 loaded in power-down";
        gain = 3'd5;
        wake(8'd56, 3.0, 1'b1);
        sleep();
        case_name = "wake, 0 cycles";
        wake(8'd0, 30.0, 1'b0);
        sleep();
        case_name = "wake, 1 cycle";
        wake(8'd1, 61.0, 1'b0);
        sleep();
        case_name = "wake, 255 cycles";
        wake(8'd255, 45.0, 1'b1);
        sleep();
        case_name = "wake, 56 cycles";
        wake(8'd56, 12.0, 1'b0);
        sleep();

        // the offset shows at the output before the servo removes it
        case_name = "offset before the servo";
        wake(8'd56, 20.0, 1'b1);
        check(acquisition_peak > 0.1, $sformatf("output only %0.1f mV during acquisition", acquisition_peak * 1.0e3));

        // changes of code in receive and during acquisition
        case_name = "change 5 to 2 in receive";
        change_gain(3'd2, 25.0);
        expect_settled(56);
        case_name = "change 2 to 0 in receive";
        change_gain(3'd0, 50.0);
        expect_settled(56);
        case_name = "change during acquisition";
        gain = 3'd1;
        edges(20);
        change_gain(3'd4, 7.0);
        expect_settled(56);

        // tone through each code
        for (int code = 0; code < 6; code++) begin
            case_name = $sformatf("tone at code %0d", code);
            if (gain != code) change_gain(code, 20.0);
            expect_settled(20);
            expect_tone_gain(code);
        end

        // codes 6 and 7
        case_name = "codes 6 and 7 from 5";
        expect_nothing(3'd6);
        expect_nothing(3'd7);
        expect_nothing(3'd5);
        case_name = "code 6 from 4";
        change_gain(3'd4, 20.0);
        change_gain(3'd6, 20.0);
        check({g1, g2} == lines(5), "code 6 not taken as 5");
        expect_settled(56);
        case_name = "wake at code 7";
        sleep();
        gain = 3'd7;
        wake(8'd56, 20.0, 1'b1);

        // 3 to 4: at once, and through 111 or 000 for one clock
        for (int order = 0; order < 3; order++) begin
            case_name = "change 3 to 4 at once";
            if (order == 1) case_name = "change 3 to 4 through 111";
            if (order == 2) case_name = "change 3 to 4 through 000";
            change_gain(3'd3, 20.0);
            seen.delete();
            rises = acq_rises;
            count = line_changes;
            after_edge(40.0);
            if (order == 0) gain = 3'd4;
            else begin
                gain = (order == 1) ? 3'b111 : 3'b000;
                after_edge(40.0);
                gain = 3'd4;
            end
            for (int i = 0; i < 8; i++) begin
                @(posedge clk);
                #(LOOK);
                if (seen.size() == 0 || seen[$] != {g1, g2}) seen.push_back({g1, g2});
            end
            check(seen.size() == 2 && seen[0] == lines(3) && seen[1] == lines(4),
                  $sformatf("%0d codes on the gain lines", seen.size()));
            check(acq_rises == rises + 1 && line_changes == count + 1, "not taken once");
            wait_ready(60);
        end

        // codes changed in power-down, and around the wake
        case_name = "change 4 to 2 in power-down";
        sleep();
        gain = 3'd2;
        wake(8'd56, 33.0, 1'b1);
        sleep();
        case_name = "change 2 to 5 in power-down, 1 cycle";
        gain = 3'd5;
        wake(8'd1, 33.0, 1'b0);
        edges(10);
        check(t_lines < t_ready_rise, "the gain lines moved in receive");
        for (int cycles = 1; cycles < 57; cycles += 55) begin
            for (int step = -6; step <= 8; step++) begin
                logic [2:0] code;
                case_name = $sformatf("change %0d half-clocks from en, %0d cycles", step, cycles);
                sleep();
                acq_cycles = cycles;
                code = (gain == 3'd5) ? 3'd2 : 3'd5;
                after_edge(10.0);
                fork
                    #(6.0 * PERIOD / 2.0) en = 1'b1;
                    #((6.0 + step) * PERIOD / 2.0 + 20.0) gain = code;
                join
                edges(cycles + 14);
                #(LOOK);
                check(ready && {g1, g2} == lines(gain), "not in receive at the last code");
            end
        end

        // en pulses shorter than two clocks, from different phases
        acq_cycles = 8'd56;
        for (int length = 0; length < 4; length++) begin
            for (int phase = 0; phase < 3; phase++) begin
                real width, delay;
                width = PERIOD * ((length == 0) ? 0.3 : (length == 1) ? 0.9 : (length == 2) ? 1.5 : 1.9);
                delay = (phase == 0) ? 2.0 : (phase == 1) ? 40.0 : 60.0;
                case_name = $sformatf("en pulse %0.1f clocks at %0.0f ns", width / PERIOD, delay);
                sleep();
                readies = ready_rises;
                after_edge(delay);
                en = 1'b1;
                #(width);
                en = 1'b0;
                edges(6);
                count = gclk_edges;
                edges(10);
                #(LOOK);
                check(pd && acq && !ready, "not in power-down after the pulse");
                check(ready_rises == readies, "ready rose");
                check(gclk_edges == count, $sformatf("%0d gated clock edges after the pulse", gclk_edges - count));
            end
        end

        // en toggling
        case_name = "en toggling";
        sleep();
        for (int i = 0; i < 11; i++) begin
            en = !en;
            #(toggle_spans[i] * PERIOD);
        end
        edges(4);
        #(LOOK);
        check(pd == !en && (en ? ready : !ready), "en toggling did not end in its last state");

        // clock stopped in power-down, high and low, en raised before and after the restart
        for (int level = 0; level < 2; level++) begin
            for (int early = 0; early < 2; early++) begin
                logic [7:0] held;
                string      stop_level, en_time;
                stop_level = "low";
                if (level) stop_level = "high";
                en_time = "after";
                if (early) en_time = "before";
                case_name = $sformatf("clock stopped %s in power-down, en %s the restart", stop_level, en_time);
                sleep();
                if (level) @(posedge clk);
                else @(negedge clk);
                clock_on = 1'b0;
                held = {pd, acq, g1, g2, ready};
                count = gclk_edges;
                #(1000.0);
                gain = (gain == 3'd3) ? 3'd1 : 3'd3;
                #(1000.0);
                if (early) en = 1'b1;
                #(1000.0);
                check({pd, acq, g1, g2, ready} === held && gclk_edges == count,
                      "outputs moved with the clock stopped");
                #(PERIOD / 4.0);
                clock_on = 1'b1;
                if (!early) begin
                    after_edge(20.0);
                    en = 1'b1;
                end
                wait_ready(64);
                check(ready && {g1, g2} == lines(gain), "no wake after the clock restarted");
                expect_settled(56);
            end
        end

        rules_on = 1'b0;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // the cases take 0.37 ms
    initial begin
        #(1.0e6);
        $fatal(1, "rs_seq_tb: the cases did not finish");
    end

endmodule
