`timescale 1ns / 1ps

// Wake-up sequencer of the reckon-servo channel. A rising en releases power-down at the
// synchronised gain code and holds the servo in acquisition for acq_cycles clocks (0 counts
// as 1), then switches it to receive and raises ready. A new gain code, clamped to 5 and taken
// only after two equal synchronised samples, restarts acquisition at the new gain; a falling
// en returns to power-down at the next edge.
// Every flop sits behind the kit's clock gate, opened by the raw en or by the running state,
// so in power-down only the gate's own clock pin toggles.
module rs_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [2:0] gain,
    input  logic [7:0] acq_cycles,
    output logic       pd,
    output logic       acq,
    output logic [3:0] g1,
    output logic       g2,
    output logic       ready
);

    localparam logic [2:0] MAX_CODE = 3'd5;

    // clock gate
    // The gate stays open while either synchroniser stage still holds a 1, so that an en
    // pulse too short to reach the state machine drains out before the clock stops.
    logic en_meta, en_sync, gate_enable, gclk;
    assign gate_enable = en | en_meta | en_sync | ~pd;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (clk),
        .GATE(gate_enable),
        .GCLK(gclk)
    );

    // en synchroniser
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // gain synchroniser with the clamp applied before any comparison
    logic [2:0] gain_meta, gain_sync, gain_prev;
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            gain_meta <= 3'd0;
            gain_sync <= 3'd0;
            gain_prev <= 3'd0;
        end else begin
            gain_meta <= gain;
            gain_sync <= (gain_meta > MAX_CODE) ? MAX_CODE : gain_meta;
            gain_prev <= gain_sync;
        end
    end

    logic stable;
    assign stable = (gain_sync == gain_prev);

    // A wake loads the synchronised code as pd falls, and a change taken while running is
    // loaded with the restart, so the gain lines move on the edge that starts the count and
    // acquisition always lasts the programmed count at the code in use.
    logic [2:0] code, next_code;
    logic [7:0] count;
    logic [7:0] target;
    logic       wake, take;
    assign target    = (acq_cycles == 8'd0) ? 8'd1 : acq_cycles;
    assign wake      = en_sync && pd;
    assign take      = en_sync && !pd && stable && (gain_sync != code);
    assign next_code = (wake || take) ? gain_sync : code;

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            pd    <= 1'b1;
            acq   <= 1'b1;
            ready <= 1'b0;
            code  <= 3'd0;
            count <= 8'd0;
        end else begin
            code <= next_code;
            if (!en_sync) begin
                pd    <= 1'b1;
                acq   <= 1'b1;
                ready <= 1'b0;
            end else if (wake || take) begin
                pd    <= 1'b0;
                acq   <= 1'b1;
                ready <= 1'b0;
                count <= 8'd1;
            end else if (acq) begin
                if (count >= target) begin
                    acq   <= 1'b0;
                    ready <= 1'b1;
                end else begin
                    count <= count + 8'd1;
                end
            end
        end
    end

    // switch controls: stage 1 one-hot (0, 6, 12, 18 dB), stage 2 at 12 dB from code 4
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            g1 <= 4'b0001;
            g2 <= 1'b0;
        end else begin
            case (next_code)
                3'd0:    begin g1 <= 4'b0001; g2 <= 1'b0; end
                3'd1:    begin g1 <= 4'b0010; g2 <= 1'b0; end
                3'd2:    begin g1 <= 4'b0100; g2 <= 1'b0; end
                3'd3:    begin g1 <= 4'b1000; g2 <= 1'b0; end
                3'd4:    begin g1 <= 4'b0100; g2 <= 1'b1; end
                default: begin g1 <= 4'b1000; g2 <= 1'b1; end
            endcase
        end
    end

endmodule
