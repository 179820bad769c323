# Ring ISF: the kicks and the period

The ring's impulse sensitivity comes from small charge kicks into n1 in one transient
(`harness/ring_noise.py`). Each kick's time shift is read from the rising and falling crossings of
all five stage nodes, fitted with one period, an intercept for each series and a step at each kick.
Three things in that method went wrong before it worked. Every run below is a transient of the
extracted ring with its loads at tt (band 1, vctrl 0.607 V, 600.06 MHz), made by a driver that gave
`ring_noise.py` the tt model header and extracted netlist of a signoff run of the duty bench.

## PWL kicks shift the edges with no charge

Kicks as PWL current pulses (5 ps edges, 10 ps flat) gave shifts that looked right, but the same
deck with every pulse at zero current still moved each following edge by -0.10 ps. ngspice restarts
its integration at first order after every breakpoint, and each PWL corner is one. That is only 1.3%
of the ISF's peak (about 8 ps/fC) but as large as its mean over the period (0.1 ps/fC at 1 fC),
and the mean is what upconverts flicker noise.

Fix: the kicks are gaussians (sigma 8 ps) in one B source, which sets no breakpoint. With zero charge
the edges then moved by 0.001 ps. The charge that reached the node is integrated from the source's
own current and must be within 2% of the planned charge.

## A common shift looks like a longer period

A shift that every kick shares is the same, to a least-squares fit, as a slightly longer period, so a
fit that finds the period from the kicked edges cannot see the ISF's mean. In the first fit the
period was free, and all eight shifts moved together by 0.05 ps when the window left out after each
kick changed.

Fix: the period comes from eight clean periods after the ring has settled (12 ns) and before the
first kick, and is held in the shift fit. The clean period's fit leaves 0.001 ps rms.

## Edges during a kick

An edge that crosses within a few sigma before a kick takes part of its charge, and a synthetic
train with an edge on a kick's time read 6% low. Edges within 5 sigma before a kick, and within one
period after it while the amplitude settles, are left out. A second period of settling moved no
shift by more than 0.01 ps.

## Check on the mean

A steady current I into n1 lengthens every period by I T mean(h), so df/dI = -f0 mean(h). The
bench runs +-5 uA in turn and prints the measured slope over that prediction as
`isf_dc_check_ratio`. It read 1.019 with the ISF's mean at 0.099 ps/fC and its rms at 4.29 ps/fC.

## Assumption

Only stage 1 is kicked. The other four stages are taken to have the same ISF, a fifth of a period
apart, and the same noise. The drawn stages are alike but not identical, so this is an estimate.
