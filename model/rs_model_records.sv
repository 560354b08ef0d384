`timescale 1ns / 1ps

// Long records of the model under rs_seq, too long for the transistors. +bursts runs three
// 1 ms receive bursts at 30 dB, each a wake from power-down with its own input offset, with
// 250 us of power-down between them. +sweeps keeps the channel awake with a 30 mV offset and
// a 5 mV, 200 kHz tone, and steps the gain code from 0 to 5 to 2 and then through every code,
// 120 us each. The output, en, the code and ready go to +wave=FILE every 10 ns.
module rs_model_records;

    localparam real CLOCK_PERIOD = 62.5;
    localparam real TONE_FREQUENCY = 200.0e3;

    logic       clk = 1'b0, rst_n = 1'b0, en = 1'b0;
    logic [2:0] gain = 3'd5;
    logic [7:0] acq_cycles = 8'd56;
    logic       pd, acq, g2, ready;
    logic [3:0] g1;
    real        offset = 30.0e-3, tone = 0.0, vin, vout;

    rs_seq sequencer (
        .clk(clk), .rst_n(rst_n), .en(en), .gain(gain), .acq_cycles(acq_cycles),
        .pd(pd), .acq(acq), .g1(g1), .g2(g2), .ready(ready)
    );

    rs_model channel (.pd(pd), .acq(acq), .g1(g1), .g2(g2), .vin(vin), .vout(vout));

    initial begin
        #10.5;
        forever begin
            clk = 1'b1;
            #(CLOCK_PERIOD / 2);
            clk = 1'b0;
            #(CLOCK_PERIOD / 2);
        end
    end

    initial #20.5 rst_n = 1'b1;

    // input, updated every nanosecond
    always begin
        vin = offset + tone * $sin(2.0 * 3.14159265358979 * TONE_FREQUENCY * $realtime * 1.0e-9);
        #1.0;
    end

    // bursts
    task automatic run_bursts();
        real offsets [3] = '{30.0e-3, -25.0e-3, 12.0e-3};
        gain = 3'd5;
        foreach (offsets[index]) begin
            offset = offsets[index];
            #10000.0;
            en = 1'b1;
            #1000000.0;
            en = 1'b0;
            #240000.0;
        end
    endtask

    // gain sweeps
    task automatic run_sweeps();
        int codes [9] = '{0, 5, 2, 0, 1, 2, 3, 4, 5};
        tone = 5.0e-3;
        gain = 3'(codes[0]);
        #1000.0;
        en = 1'b1;
        foreach (codes[index]) begin
            gain = 3'(codes[index]);
            #120000.0;
        end
    endtask

    initial begin
        string wave_name;
        int    wave;
        if (!$value$plusargs("wave=%s", wave_name)) $fatal(1, "rs_model_records: no +wave=FILE");
        wave = $fopen(wave_name, "w");
        if (wave == 0) $fatal(1, "rs_model_records: cannot write %s", wave_name);
        $fwrite(wave, "time vout en code ready\n");
        fork
            forever begin
                #10.0;
                $fwrite(wave, "%e %e %0d %0d %0d\n", $realtime * 1.0e-9, vout, en, gain, ready === 1'b1);
            end
        join_none
        if ($test$plusargs("bursts")) run_bursts();
        else if ($test$plusargs("sweeps")) run_sweeps();
        else $fatal(1, "rs_model_records: give +bursts or +sweeps");
        $fclose(wave);
        $finish;
    end

endmodule
