# PFD, fourth pass: gain 1.04-1.14 near lock at every corner

**Failure.** The pump bench read a net charge near lock of 1.85 to 2.32 x Icp x skew at tt, and
up to 3.27 at ff, against 1 (pfd-gain-small-skew.md). The third pass found no reset loop that
held 150-250 ps over the corners with the old flip-flops (pfd-third-pass.md).

**Cause.** The y nodes were loaded unequally in the set and reset states, so the up and dn
widths differed with the skew's sign, and the reset's gate delays dominated the RC.

**Fix.** `spice/illoc_pfd.sp`, 30 devices. Flip-flops of five devices each, with no input
buffers. late, the far end of a 3.4 kOhm rppd into about 25 fF of gates, both clears x and,
through a sharp detector (8 um NMOS against a 0.2 um PMOS), drops resetb, the one gate that
pulls y high. The y nodes see the same load in both states. Each side's output split is sized
for its own pump load.

**Bench.** The lock run also changed. Its zero-skew charge drifted by about 0.02 fC a cycle
after cal fell, which is Icp x 1 ps. Each skew cycle now sits between two zero-skew cycles and
is taken against their mean, after four warm-up cycles, with reltol 1e-4 and chgtol 1e-16.

**Result.** Pump bench, schematic, `signoff sim signoff/illoc.toml pump --corner tt|ss|ff` on
the cells of commit e261131:

| corner | reset ps | gain min | gain max | dead zone ps | up/dn skew ps | PFD power mW |
|---|---|---|---|---|---|---|
| tt | 193 | 1.058 | 1.129 | 1 | 2.0 | 0.022 |
| ss | 241 | 1.090 | 1.141 | 1 | 2.9 | 0.019 |
| ff | 155 | 1.041 | 1.116 | 1 | 3.0 | 0.025 |

The reset pulse leaves 9 ps of margin at ss and 5 ps at ff.
