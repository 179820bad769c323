# Divider delay fit: one fb edge in its 40 ns run

What failed: the first `signoff sim signoff/illoc.toml loop --corner tt` on the divider with the
modulus from m stopped in the block fits with "the divider gave 1 fb edges in 40 ns at 600 MHz".

Cause: the fit (`divider_delay` in harness/fits.py) clocks the divider at 600 MHz with N = 12
from a DC operating point with pd low, and takes the fb edges after 5 ns. The new divider's
operating point sits in its terminal count, so its first fb edge came at 0.8 ns, on the first ck
edge, and the next two at 20.8 and 40.8 ns. Only the one at 20.8 ns fell inside 5 to 40 ns. The
divider's noise run in harness/loop_noise.py had the same margin: three edges after 10 ns in
60 ns.

Fix: the fit runs 60 ns and the noise run 70 ns, so that at N = 12 the edges they need fit
whatever the phase of the first one. The same loop command then passed the block fits.
