/* A small gate-level netlist in the form Yosys writes, for the converter's tests */

module demo(clk, rst_n, en, d, q, y);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input en;
  wire en;
  input [1:0] d;
  wire [1:0] d;
  output [1:0] q;
  wire [1:0] q;
  output y;
  wire y;
  wire gclk;
  wire _0_;
  wire \tie.low ;
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK(clk),
    .GATE(en),
    .GCLK(gclk)
  );
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .CLK(gclk),
    .D(d[1]),
    .Q(q[1]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(gclk),
    .D(d[0]),
    .Q(q[0]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__ha_1 _3_ (
    .A(q[1]),
    .B(\tie.low ),
    .COUT(_0_)
  );
  sky130_fd_sc_hd__inv_1 _4_ (
    .A(_0_),
    .Y(y)
  );
  sky130_fd_sc_hd__conb_1 \tie$5 (
    .LO(\tie.low )
  );
endmodule
