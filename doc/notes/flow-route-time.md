# Flow: detailed routing outgrew the bench's time-out

The band rule added a multiply of the count error by each band's weight, and the logic grew from
3572 to 3950 cells after synthesis. Detailed routing now starts from about 1500 violations and
needs four passes. On its own, with the machine lightly loaded, it took 7.6 minutes of wall time on
two threads (14.2 minutes of CPU time), against a whole flow of 11.9 minutes in run E.

In the clean-clone CI run of commit 519e19b, with every other bench and a crossings run sharing the
eight cores, the flow bench was still in detailed routing when its 20-minute time-out ended it, so
the three flow rows were not measured (the run's other rows all met or stood in pending).

The time-out is a guard against a hung tool and not a figure, so the flow bench's time-out is now
40 minutes. The route's own figures are unchanged: 0 violations after the fourth pass, setup slack
2.205 ns and hold slack 0.086 ns on the branch run. A cheaper band rule (a serial multiply in the
spare cycles of the band search) would shrink the logic again, and is left for the work on CI's
cost.

Nearly all of the router's violations were Metal2 shorts and spacing errors beside the cells' pins,
while Metal4 carried 4% of the global routes and Metal5 almost none. With Metal2 derated to 0.6 in
`flow/fastroute.tcl` (the other layers stay at 0.3), the global router moves vertical runs up to
Metal4, the first pass leaves 1036 violations instead of 1494, and detailed routing took 447 s of
CPU time instead of 864 s in the flow bench, with the same four passes and 0 violations. The slacks
became 2.206 ns (setup) and 0.089 ns (hold). Metal2 at 0.7 and 0.8 was cheaper still (408 and 318
s of routing CPU time, in runs outside the bench), but left 2.200 and 2.192 ns of setup slack and
0.082 and 0.085 ns of hold slack, below the margins that the layout had before, so 0.6 was kept.

The serial multiply was tried and dropped. Bands 0 to 2 can be multiplied in the next band's
window, but band 3 is decided on the edge of its own count, so the same decisions on the same
cycles need band 3's two divisions by its weights during its window. That logic matched the
combinational one in simulation, but synthesis gave 4073 cells against 3950 (404 flops against 337).

## The fractional mode

The fractional mode's modulator, its word's crossing and the calibration targets and trim at a
fractional ratio doubled the routed logic (106,534 against 54,581 um2), and in the clean-clone CI of
e1f2ac1 (run Q) detailed routing started from 2044 violations and took five passes, 19.8 minutes of
wall and 38 minutes of CPU time. The flow bench took 33.7 minutes against its 40-minute time-out, so
the flow is now the longest bench in CI. Two cheaper routes were started on that commit, with the
core utilisation at 30% and with Metal2 derated to 0.8, and were stopped before they finished
routing, so neither has a figure yet. The trim's 33 comparisons on N in sixteenths (about 15,000
um2) and the 32-bit targets are the places to shrink the logic.
