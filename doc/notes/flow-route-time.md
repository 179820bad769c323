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
