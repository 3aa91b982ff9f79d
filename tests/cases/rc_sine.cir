RC low-pass driven by a 10 kHz sine
V1 in 0 DC 0 AC 1 SIN(0 0.2 10k)
R1 in out 1k
C1 out 0 10n

.control
set num_threads=1

tran 1u 500u
write rc_tran.raw v(in) v(out)
set filetype=ascii
write rc_tran_ascii.raw v(in) v(out)

ac dec 50 100 10meg
set filetype=binary
write rc_ac.raw v(in) v(out)
set filetype=ascii
write rc_ac_ascii.raw v(in) v(out)
.endc

.end
