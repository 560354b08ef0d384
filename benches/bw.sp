bw: receive bandwidth at 30 dB, 3 dB below the gain at 200 kHz
.param gain_code=5 pd_level=0 acq_level=0
.include $ROOT/benches/include/code.spice
.include $ROOT/benches/include/static.spice
.include $ROOT/benches/include/channel.spice
Vsig sig 0 DC 30m AC 1

.control
save outp outn
ac dec 40 100k 100meg
let vd = v(outp) - v(outn)
meas ac g_ref find vdb(vd) at=200k
let level = g_ref - 3
meas ac f_3db when vdb(vd)=$&level fall=1
let bw_mhz = f_3db / 1e6
echo "bw_mhz = $&bw_mhz"
.endc
.end
