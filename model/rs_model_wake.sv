`timescale 1ns / 1ps

// The model's wake run, as benches/wake_bench.tcl runs the transistors: rs_seq wakes the channel at
// t_en with a 30 mV input offset at 30 dB and 56 acquisition cycles of a 16 MHz clock. A
// second channel, powered from the start and held in acquisition, settles to the receive
// operating point and gives the final value. The differential output is written every
// nanosecond to +wave=FILE.
module rs_model_wake;

    localparam real CLOCK_PERIOD = 62.5;

    real  t_en   = 1000.0;
    real  t_stop = 8500.0;
    real  vin    = 30.0e-3;

    logic       clk = 1'b0, rst_n = 1'b0, en = 1'b0;
    logic [2:0] gain = 3'd5;
    logic [7:0] acq_cycles = 8'd56;
    logic       pd, acq, g2, ready;
    logic [3:0] g1;
    real        vout, vout_reference;

    rs_seq sequencer (
        .clk(clk), .rst_n(rst_n), .en(en), .gain(gain), .acq_cycles(acq_cycles),
        .pd(pd), .acq(acq), .g1(g1), .g2(g2), .ready(ready)
    );

    rs_model channel (.pd(pd), .acq(acq), .g1(g1), .g2(g2), .vin(vin), .vout(vout));

    rs_model reference (
        .pd(1'b0), .acq(1'b1), .g1(4'b1000), .g2(1'b1), .vin(vin), .vout(vout_reference)
    );

    // clock, reset and enable at the mid-supply crossings of the transistor bench's edges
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

    initial #(t_en + 0.5) en = 1'b1;

    initial begin
        string wave_name;
        int    wave;
        void'($value$plusargs("t_stop=%f", t_stop));
        if (!$value$plusargs("wave=%s", wave_name)) $fatal(1, "rs_model_wake: no +wave=FILE");
        wave = $fopen(wave_name, "w");
        if (wave == 0) $fatal(1, "rs_model_wake: cannot write %s", wave_name);
        $fwrite(wave, "time vout\n");
        #0.5;
        while ($realtime < t_stop) begin
            $fwrite(wave, "%e %e\n", $realtime * 1.0e-9, vout);
            #1.0;
        end
        $fclose(wave);
        $display("final = %e", vout_reference);
        $finish;
    end

endmodule
