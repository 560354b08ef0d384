* Input offset range: the largest offset at sig, each sign, for which the differential output
* stays inside the offset row's 20 mV. Each edge is found by halving an interval of input
* offsets from 0 to 300 mV, one operating point a step, to 2 mV. Vsig drives sig.
.control
save outp outn
foreach sign 1 -1
  let inside = 0
  let outside = 0.3
  while outside - inside > 2m
    let trial = (inside + outside) / 2
    let level = $sign * trial
    alter vsig dc = $&level
    op
    if abs(v(outp) - v(outn)) > 20m
      let outside = trial
    else
      let inside = trial
    end
  end
  let edge_mv = $sign * inside * 1e3
  if $sign > 0
    echo "range_pos_mv = $&edge_mv"
  else
    echo "range_neg_mv = $&edge_mv"
  end
end
.endc
