range_case: a channel whose output leaves 20 mV at +55 mV and at -85 mV of input
Vsig sig 0 0
Bp outp 0 V = 0.6 + 2 * max(V(sig) - 0.05, 0) - 2 * max(-V(sig) - 0.08, 0)
Bn outn 0 V = 0.6 - 2 * max(V(sig) - 0.05, 0) + 2 * max(-V(sig) - 0.08, 0)
Rp outp 0 1meg
Rn outn 0 1meg
.include ROOT/benches/include/range_search.spice
.end
