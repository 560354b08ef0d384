op_points: the channel's operating point in receive at codes 0 and 5, every stage's outputs, summing nodes and tails
.param gain_code=0 pd_level=0 acq_level=0
.include $ROOT/benches/include/code.spice
.include $ROOT/benches/include/static.spice
.include $ROOT/benches/include/channel.spice
Vsig sig 0 30m

.control
foreach code 0 5
  alter vcode dc = $code
  op
  let out_p = v(outp) * 1e3
  let out_n = v(outn) * 1e3
  let o1_p = v(xdut.o1p) * 1e3
  let o1_n = v(xdut.o1n) * 1e3
  let srv_p = v(xdut.srvp) * 1e3
  let srv_n = v(xdut.srvn) * 1e3
  let vcm = v(xdut.xcore.vcm) * 1e3
  let s1_sum_p = v(xdut.xcore.xs1.sp) * 1e3
  let s1_sum_n = v(xdut.xcore.xs1.sn) * 1e3
  let s2_sum_p = v(xdut.xcore.xs2.sp) * 1e3
  let s2_sum_n = v(xdut.xcore.xs2.sn) * 1e3
  let servo_sum_p = v(xdut.xcore.xsv.sump) * 1e3
  let servo_sum_n = v(xdut.xcore.xsv.sumn) * 1e3
  let s1_tail = v(xdut.xcore.xs1.tail) * 1e3
  let s2_tail = v(xdut.xcore.xs2.tail) * 1e3
  let servo_tail = v(xdut.xcore.xsv.tail) * 1e3
  foreach name out_p out_n o1_p o1_n srv_p srv_n vcm s1_sum_p s1_sum_n s2_sum_p s2_sum_n servo_sum_p servo_sum_n s1_tail s2_tail servo_tail
    let value = $name
    echo "c{$code}_{$name}_mv = $&value"
  end
end
.endc
.end
