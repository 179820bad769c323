# CP and PFD: instance count over the closed loop's budget

**What failed.** Counted after flattening, `m=` counted once. `spice/illoc_cp.sp` has 87
instances against 55 and `spice/illoc_pfd.sp` has 70 against 28. The closed-loop transient
costs CPU per PSP instance, so every instance counts. (Script count, second pass. No simulation
was needed.)

**Cause.** The pump switches its code at the output legs. Each of the three bits then needs a
mirror and a cascode on both sides, plus a three-device gate switch on both sides (30 devices).
The cascode biases take 7 devices. The buffer's cal switching (input, output and two boost
switches) takes 16 more. The PFD has 4 keepers a flip-flop, a 4-inverter output split a side,
two-stage input buffers and a doubled NOR.

**Fix (open, not yet simulated).** Pump: switch the code once, in the reference path. Mirror
ib_cp into an NMOS diode, then an NMOS bank (1 + 1 + 2 + 4 units, `m=`, with series NMOS
switches gated by ic0..ic2 directly, so no inverters) feeds a PMOS wide-swing diode carrying
8(k+1) uA. The cascoded source copies it 1:1. A cascoded PMOS copy feeds an NMOS wide-swing
diode that the cascoded sink copies 1:1, so the sink's reference is a replica of the source's
output leg. That comes to about 20 devices with the cascode biases. Take the cascode gates from
the buffer's own tail-bias diodes (ib_buf) to save 4 more. Four steering switches and four
equal-load dummies make 8. That leaves about 25 for the buffer with its boost and cal switches.
PFD: see pfd-gain-small-skew.md, which has a 28-instance candidate whose reset pulse is still
outside 150-250 ps.

**Status of the pump.** Built as sketched, with the code switched in the reference path; the cell
has 55 instances (cp-second-pass.md). The cascode biases follow the code current instead of coming
from the buffer, and the two extra dummies were not added, since the steering switches and their
dummies stay as the PFD's load.
