# The pump's reference did not start after power-down

What failed: the first whole loop on transistors at tt (benches/loop.py, started from pd = 1 held
for 0.5 ns) held a constant phase error of -3.25 ns for 30 reference cycles: nothing corrected it.
The supply current stayed at the ring's and divider's 0.62 mA until 600 ns. A run of the bias,
PFD, pump and filter alone from the same start (own throwaway deck, tt) showed ib_cp falling from
1.1 V to 0 V over 100 ns while the bias's amplifier railed: the pump's reference diode passed no
current.

Cause: the pump's reference is a cascoded PMOS diode whose cascode gate vcp comes from a PMOS
diode fed by the pump's own NMOS reference, which is in turn fed from the cascoded diode. With no
current anywhere (after pd, or at any start from zero), vcp sits near vdd - |Vtp|, the cascode
is off, the diode passes nothing, and no current ever reaches vcp's diode: a second stable state
at zero, which the pump bench never met because its operating point starts with the bias on.
The bias bench's stand-in load, a plain PMOS diode, had no such state either.

Fix: a weak sink on vcp (sg13_lv_nmos 0.15/20 um, gate on vdd, under 1 uA) holds vcp low while
no current flows, so the cascode conducts from the first nanosecond. The same throwaway run then
settled ib_cp at 0.673 V within 40 ns of pd falling.

Second pass: the new reference has no bias made from its own output, so the weak sink was removed.
Start from pd was run again on a throwaway deck at tt, ss and ff (cp-second-pass.md).
