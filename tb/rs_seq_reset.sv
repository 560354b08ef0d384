`timescale 1ns / 1ps

// rs_seq's outputs during and after reset, with the clock running and stopped
module rs_seq_reset;

    localparam real PERIOD  = 62.5;
    localparam real SAMPLE  = 5.0;
    localparam int  COPIES  = 6;
    localparam int  PHASES  = 4;
    localparam int  SAMPLES = 800;

    // A reset already low at time zero gives an asynchronous reset no edge in simulation,
    // so reset falls from an unknown level a few nanoseconds in, as it would at power-up.
    logic       rst_n = 1'bx;
    logic       clk_running = 1'b0;
    logic [2:0] gain = 3'd3;
    logic [7:0] acq_cycles = 8'd4;

    always #(PERIOD / 2) clk_running = ~clk_running;

    // Six copies start with every register unknown, one for each clock (running, stopped
    // high, stopped low) and level of en. Each is reset at power-up and again once running.
    logic [7:0] outputs [COPIES];

    for (genvar i = 0; i < COPIES; i++) begin : copy
        localparam int   CLOCK = i / 2;
        localparam logic EN    = (i % 2 == 1);
        logic       clk, pd, acq, g2, ready;
        logic [3:0] g1;

        assign clk = (CLOCK == 0) ? clk_running : (CLOCK == 1);

        rs_seq dut (
            .clk       (clk),
            .rst_n     (rst_n),
            .en        (EN),
            .gain      (gain),
            .acq_cycles(acq_cycles),
            .pd        (pd),
            .acq       (acq),
            .g1        (g1),
            .g2        (g2),
            .ready     (ready)
        );

        assign outputs[i] = {pd, acq, g1, g2, ready};
    end

    // x_outputs counts the bits of each copy and phase that were ever unknown or floating
    logic [7:0] unknown [COPIES][PHASES];
    int phase = -1;
    int samples = 0;

    initial begin
        for (int i = 0; i < COPIES; i++)
            for (int p = 0; p < PHASES; p++) unknown[i][p] = 8'd0;
    end

    function automatic string copy_name(input int i);
        string clock;
        case (i / 2)
            0:       clock = "clock running";
            1:       clock = "clock stopped high";
            default: clock = "clock stopped low";
        endcase
        return $sformatf("%s, en %0d", clock, i % 2);
    endfunction

    function automatic string phase_name(input int p);
        case (p)
            0:       return "during the power-up reset";
            1:       return "after the power-up reset";
            2:       return "during the second reset";
            default: return "after the second reset";
        endcase
    endfunction

    function automatic string bit_names(input logic [7:0] mask);
        string names = "";
        string all_names [8] = '{"ready", "g2", "g1[0]", "g1[1]", "g1[2]", "g1[3]", "acq", "pd"};
        for (int b = 7; b >= 0; b--)
            if (mask[b]) names = {names, " ", all_names[b]};
        return names;
    endfunction

    // sampling, every 5 ns within each phase
    // Words are copied out of arrays before a system function looks at them, because
    // Icarus 13 misreads outputs[i][b] and $countones(unknown[i][p]) with variable indices.
    always begin
        logic [7:0] word;
        #(SAMPLE);
        if (phase >= 0) begin
            samples++;
            for (int i = 0; i < COPIES; i++) begin
                word = outputs[i];
                for (int b = 0; b < 8; b++)
                    if ($isunknown(word[b])) unknown[i][phase][b] = 1'b1;
            end
        end
    end

    // reset at power-up, run, reset again from the running state
    initial begin
        #(3.0);
        rst_n = 1'b0;
        #(1.0);
        phase = 0;
        #(498.0);
        phase = -1;
        rst_n = 1'b1;
        #(1.0);
        phase = 1;
        #(2000.0);
        phase = -1;
        rst_n = 1'b0;
        #(1.0);
        phase = 2;
        #(498.0);
        phase = -1;
        rst_n = 1'b1;
        #(1.0);
        phase = 3;
        #(1000.0);
        phase = -1;
        report();
    end

    task automatic report();
        int total = 0;
        logic [7:0] word;
        if (samples != SAMPLES)
            $fatal(1, "rs_seq_reset: %0d samples taken, %0d expected", samples, SAMPLES);
        for (int i = 0; i < COPIES; i++)
            for (int p = 0; p < PHASES; p++) begin
                word = unknown[i][p];
                if (word != 8'd0) begin
                    $display("unknown %s, %s:%s", phase_name(p), copy_name(i), bit_names(word));
                    total += $countones(word);
                end
            end
        $display("x_samples = %0d", samples * COPIES * 8);
        $display("x_outputs = %0d", total);
        $finish;
    endtask

endmodule
