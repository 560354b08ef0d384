noise: input-referred noise density at 1 MHz, 30 dB, receive (an estimate from .noise)
.param gain_code=5 pd_level=0 acq_level=0
.include $ROOT/benches/include/code.spice
.include $ROOT/benches/include/static.spice
.include $ROOT/benches/include/channel.spice
Vsig sig 0 DC 30m AC 1

.control
noise v(outp, outn) vsig dec 10 1meg 10meg
setplot noise1
let en_nv = inoise_spectrum[0] * 1e9
echo "en_nv = $&en_nv"
.endc
.end
