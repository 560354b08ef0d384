* Tail currents of every OTA in both channels, read without touching the leaves. Each probe
* is a device of that tail's drawn size, outside the macro, whose gate, drain and source
* follow the tail's own gate (its diode's node), drain (the pair's common source) and the
* chip's vdd. Its current is the tail current that those voltages give a nominal device:
* the mirror's whole error up to the tail's gate is in it, and the tail device's own
* threshold spread is not. The kit divides a device's mismatch by sqrt(mult) and takes its
* current from w and nf alone, so mult = 1e12 keeps the probe's own draw out.
* The sizes must follow the leaves: stage 1 430.2/2 in 18 fingers, stage 2 144/1.5 in 36,
* the servo 80/0.5 in 16.
.subckt rs_tail_probe vdd_chip gate drain w=1 l=1 nf=1
Esource s 0 vdd_chip 0 1
Egate g 0 gate 0 1
Edrain d 0 drain 0 1
Xprobe d g s s sky130_fd_pr__pfet_01v8 w={w} l={l} nf={nf} mult=1e12
+ ad={int((nf + 1) / 2) * w / nf * 0.29} as={int((nf + 2) / 2) * w / nf * 0.29}
+ pd={2 * int((nf + 1) / 2) * (w / nf + 0.29)} ps={2 * int((nf + 2) / 2) * (w / nf + 0.29)}
.ends rs_tail_probe

xtail1_i vdd xdut.xi.xcore.ib1 xdut.xi.xcore.xs1.tail rs_tail_probe w=430.2 l=2 nf=18
xtail2_i vdd xdut.xi.xcore.ib2 xdut.xi.xcore.xs2.tail rs_tail_probe w=144 l=1.5 nf=36
xtail3_i vdd xdut.xi.xcore.ib3 xdut.xi.xcore.xsv.tail rs_tail_probe w=80 l=0.5 nf=16
xtail1_q vdd xdut.xq.xcore.ib1 xdut.xq.xcore.xs1.tail rs_tail_probe w=430.2 l=2 nf=18
xtail2_q vdd xdut.xq.xcore.ib2 xdut.xq.xcore.xs2.tail rs_tail_probe w=144 l=1.5 nf=36
xtail3_q vdd xdut.xq.xcore.ib3 xdut.xq.xcore.xsv.tail rs_tail_probe w=80 l=0.5 nf=16
