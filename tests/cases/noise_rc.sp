* noise_rc: 10 kOhm into 1 pF at 27 C, the noise table that tests/test_noise.py reads
v1 in 0 dc 0 ac 1
r1 in out 10k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
noise v(out) v1 dec 20 1k 100g
setplot noise1
wrdata noise_rc.txt onoise_spectrum
.endc
.end
