# PFD and pump: charge per skew 1.3 to 1.6 with the top's wire loads

**What failed.** `illoc_top` puts 10 fF of wire estimate on each of up, upb, dn and dnb. The pump
bench and the model's detector fit left them out. With them in (the bench's `cells()` now takes the
top's estimates), `signoff sim signoff/illoc.toml pump model --corner tt,ss,ff` on commit 0f3d8c7
gave:

| Figure | Row | tt | ss | ff |
|---|---|---|---|---|
| pfd_gain_min to pfd_gain_max | 0.8 to 1.25 | 1.23 to 1.40 | 1.39 to 1.57 | 1.16 to 1.29 |
| reset_ps | 150 to 250 | 201.0 | 253.4 | 160.9 |
| bw_mhz after trim, N = 8 to 12 (model) | 1.5 to 2.5 | 2.49 to 2.70 | 2.63 to 2.84 | 1.99 to 2.49 |

8 of the 15 bandwidths were above 2.5 MHz. The trim table is made for a gain of 1.09.

**Cause.** Probes on a scratch copy of the detector fit's deck at ss (schematic, the cells of commit
c5347f0 with the top's loads, zero-volt sources in series with each switch) split the extra charge
by branch. The widths of up and dn at vdd/2 moved by 1.06 x skew with and without the loads. The
charge through the dn switch moved by 0.82 x Icp x skew without the loads and 1.18 x with them, and
the up switch by 0.37 and 0.43. The PFD's outputs drove the switches' gates directly. The 10 fF took
their edges (20 to 80%) at ss from 41 to 70 ps to 59 to 101 ps, so the switches were still turning
on when the reset came. The switch nodes sp and sn, each on a cascode's 128 um drain, moved by about
30 mV within the pulse and had not settled at its end. So every ps of width carried sp's and sn's
charge as well as Icp.

**Fix.** The pump drives its switches' gates itself (`spice/illoc_cp.sp`, local drivers): two
inverters a line beside the switches. The first loads the PFD's output with 2.65 um of gate, and the
second drives the gates with edges of 31 to 43 ps (20 to 80%) at ss, within 1 ps of that with 20 fF
of wire (the tuning deck below, schematic). Gate-load dummies make each PMOS line 12 um and each
NMOS line 6 um, so the drivers come in equal pairs; their ratios give equal switch widths on both
sides and make-before-break at each handover. The PFD's four outputs now see equal loads, so its two
sides take the same sizes. Weaker pull-ups on up and dn narrow the reset pulse's spread, and the
rppd is 7.05 um long. The sizes come from a scratch tuning deck, not committed, of the PFD and the
drivers with the switches on ideal bias, at tt, ss, ff and ss at 1.14 V and -40 C, with a second ss
run at 20 fF of wire.

A first cut had one inverter a line. Each PFD output then carried 4 to 6 um of driver gate as well
as the wire, and 20 fF of wire (twice the estimate) took a scratch copy of the detector fit's deck
to 1.26 to 1.30 at ss (schematic). Weaker pull-ups on the PFD's outputs narrow the reset pulse's
spread but make this worse, so the reset pulse at ss, 1.14 V, -40 C keeps a margin of about 1 ps, as
before.

The trim table is kept. Its gain of 1.09 lies within the pump bench's 1.04 to 1.15 at tt, ss and ff
and at the top of the detector fit's 1.04 to 1.09 over the nine parameter sets, and the bandwidths
after trim it gives lie around 2 MHz at every crossing (below).

**Result.** Run T (the clean-clone `.ci/run` of commit 5940cb3; the PFD and pump schematic, the
bandwidth and phase margin from the model):

| Figure | Row | tt | ss | ff |
|---|---|---|---|---|
| pfd_gain_min to pfd_gain_max | 0.8 to 1.25 | 1.06 to 1.12 | 1.08 to 1.15 | 1.04 to 1.10 |
| reset_ps | 150 to 250 | 191.0 | 237.6 | 153.2 |
| bw_mhz after trim, N = 8 to 12 (model) | 1.5 to 2.5 | 1.97 to 2.15 | 1.90 to 2.06 | 1.75 to 2.20 |
| least pm_deg after trim (model) | at least 55 | 61.4 | 61.5 | 60.0 |

The detector fit's gains over the nine parameter sets are 1.04 to 1.09 (`make cases`, `make
drift-params` on commit 086231c). With 20 fF on each of the four outputs (twice the estimate) a
scratch copy of the detector fit's deck on the same cells (schematic) gives 1.09 to 1.10 at tt, 1.16
to 1.20 at ss and 1.01 to 1.13 at ff, against 1.47 to 1.52 at ss with 10 fF before the fix. At the
pump bench's four corner crossings (`signoff sim sweeps/crossings.toml pump` on commit 086231c) the
gain is 1.01 to 1.17 and the reset pulse 162.6 to 248.6 ps, the latter at ss, 1.14 V, -40 C. `make
grid` now runs the model bench at all thirteen crossings of tt, ss and ff with 1.14 and 1.26 V and
-40 and 125 C; on commit 0952d65 (these cells) every bandwidth after trim is 1.75 to 2.39 MHz and
every phase margin at least 59.5 degrees (doc/notes/model-grid.md). The loop bench's rows hold at
tt, ss and ff, and the random jitter, an estimate from ISF and .noise with each bias line one source
common to every stage, is 8.18 ps at tt (9.97 ps in the fractional mode).
