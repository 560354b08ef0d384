* rs_seq as the kit's standard cells, on a supply of its own so that its share reads apart,
* driving the macro's controls (pd, acq, g1_*, g2) itself. The 16 MHz clock has 1 ns edges
* through 50 ohm, rst_n is released at 40 ns, en rises at t_en, and the settings are gain
* code 5 and 56 acquisition cycles.
.include $ROOT/build/seq/rs_seq_cells.spice
Vdd_logic vdd_logic 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
Rclk clk_src clk 50
Cclk clk 0 10f
Vrst rst_n 0 pwl(0 0 40n 0 41n {vdd})
Ven en 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vdd})
Vset_hi set_hi 0 {vdd}
Vset_lo set_lo 0 0

xseq vdd_logic 0 clk rst_n en set_hi set_lo set_hi
+ set_lo set_lo set_hi set_hi set_hi set_lo set_lo set_lo
+ pd acq g1_3 g1_2 g1_1 g1_0 g2 ready rs_seq
Cready ready 0 10f
