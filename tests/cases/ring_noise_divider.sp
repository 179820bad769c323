* ring_noise_divider: 10 kOhm over 30 kOhm at 27 C; ngspice -b ring_noise_divider.sp writes the ASCII raw table that tests/test_ring_noise.py reads
v1 in 0 dc 0 ac 1
r1 in out 10k
r2 out 0 30k
c1 out 0 1f
.control
set num_threads=1
noise v(out) v1 dec 1 1k 1meg 1
setplot noise1
set filetype=ascii
write ring_noise_divider.raw
.endc
.end
