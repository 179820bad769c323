# Calibration and lock logic

The logic sits beside the analog loop and runs entirely on the 50 MHz reference (`clk_ref`). It
powers the loop up, finds the band and vcal taps where the ring reaches the target frequency,
measures the ring's gain there to pick the pump code and filter trim, closes the loop and then
watches for lock and its loss. While the loop is locked it opens the output buffer's gate (`oe`)
and watches the window monitor, which tells it when vctrl leaves the control window.
In the fractional mode it aims calibration at N_int + F / 2^16 and, while the loop is closed, a
modulator in the fb domain gives the divider a modulus and a phase step every fb cycle.
Software sees it through a small register port. The top is
`rtl/illoc_ctrl.sv`, which holds the sequencer, the register block and the output registers. Seven
helpers do one job each: `illoc_fb_counter` counts divider edges and brings the count across,
`illoc_count_window` times one settle-and-count measurement, `illoc_trim` looks up the trim table,
`illoc_lock_detect` tracks the slip between fb and the reference, `illoc_window_trip` brings
the monitor's comparators across and counts a trip, `illoc_frac` brings the fractional word into
the fb domain and drives `m` and `ph`, and `illoc_mash` is the modulator.

## Calibration

From reset the sequencer walks through the states below. The state code is what the status
register shows in bits 7 to 4. While calibration runs, `cal` is held at 1 so that the pump's
buffer forces vctrl to the selected vcal tap with the filter's R shorted, and the divider is kept
at N = 8 (`m` = 8), in the fractional mode as well. Cycle counts are reference cycles of 20 ns with the default parameters.

| State | Code | What happens | Cycles |
|---|---|---|---|
| IDLE | 0 | Power-down with the reset codes (pd = 1, cal = 1, band 1, k = 2, rt = 1, cs = 4, m = 8). Held here while `enable` is 0 | 1 |
| START | 1 | pd = 0. The bias starts and the buffer settles C1 and C2 at 0.5 vdd | 128 |
| BAND_SEARCH | 2 | Each band in turn at cs = 4, with 4 cycles to settle and fb edges counted over 24 cycles. The band whose lock level, estimated from its count and slope, lies nearest 0.5 vdd is kept (see below) | 4 x 31 |
| LOCATE | 3 | Counts at the middle and, if needed, the outer tap on the target's side (16 settle, 32 counted) until two adjacent taps bracket the target | 51 a tap |
| GAIN | 4 | Half windows of 128 counted cycles after 16 of settling: taps j and j + 1, then j + 1 and j again, or, when the lock level lies within a quarter of a step of one of them, once at the tap beyond it. dc is the difference of the two sums (see below) | 4 x 147, or 3 x 147 |
| TRIM | 5 | (k, rt) from the trim table for dc and the target N | 1 |
| ACQUIRE | 6 | m = 8 + S (or the modulator's, in the fractional mode), cal = 0, cs = the tap nearest the lock level (j, or j + 1 when the level lies within a quarter of a step under it). The loop pulls in from that tap's level and the lock detector is armed | up to 500 |
| LOCKED | 7 | lock = 1, cal_done = 1, oe = 1. The window monitor counts only here | |
| UNLOCKED | 8 | Lock was lost with `relock` off. The loop stays closed and lock stays 0 | |
| FAILED | 9 | cal_fail = 1, with pd = 1 and cal = 1, until a restart or reset | |

Every measurement costs three cycles beyond its settle and count windows. The sequencer
registers each new tap and band before the window starts timing, so the settle starts on the same
edge as the analog block sees the new code. The settle then runs one cycle past its parameter,
because the fb count reaches the rising-edge logic a cycle after it was sampled (see below). The
first sample of a count is taken settle - 1.5 cycles after the new code, 2.5 cycles in the band
search.

The target is fixed when the band search starts, from the S then held in the divide register, or
in the fractional mode from the word N_int + F / 2^16 in force. A window of W reference cycles at
ratio N expects W N / 8 fb edges, since the ring runs at N x 50 MHz and the divider at N = 8 gives
N / 8 edges a reference cycle. We compare 8 x count with W x N, both scaled by 2^16 so that N keeps
its 16 fraction bits, and every comparison is exact in integers. The trim reads N to the nearest
sixteenth (see Trim table). With the mode off every figure is the same as with an integer N.

As an example, take the sequence testbench's nominal case, a behavioural ring at N = 12 (target
600 MHz). The 24-cycle target is 36. Band 2 counts 39 at cs = 4, so the target lies below and we
count at tap 3 against the 32-cycle target of 48. Tap 3 gives 44, so taps 3 and 4 bracket the
target and j = 3. Had tap 3 given 48 or more, we would have counted at tap 2 as well.
The gain step then counts 128 cycles at tap 3 and at tap 4 (about 177 and 208 edges, against a
target of 192). Four times the count a quarter of a step above tap 3, 3 x 177 + 208 = 739, falls
short of 4 x 192 = 768, and the same a quarter below tap 4, 3 x 208 + 177 = 801, passes it, so
the level is clear of both taps. Taps 4 and 3 are counted once more, and dc, the difference of
the two sums, is about 62.

The trim takes bin i, the highest bin with 32 dc >= TRIM_EDGE[i] x N, which is the table's rule
x = dc x 8 / N >= TRIM_EDGE[i] / 4 without a division. A dc below the first edge means the ring
does not respond to vctrl, and calibration fails.

`doc/lock.png` shows the whole sequence from reset at tt, N = 12, with the logic in Icarus around
the loop model on the committed tt parameter set (`make lock-plot`, run on the logic of commit
9a99372). The bias and forcing end at 2.58 us, the band search at 5.06 us, locate at 6.10 us and
the gain count at 17.86 us. The loop then closes in band 1 with k = 3 and rt = 0, and lock rises
at 20.52 us.

## Band choice

The band search keeps the band whose lock level lies nearest the middle of the control window, so
that the ring has room to drift either way with temperature once calibrated. A band that counts
e = |8 x count - W x N| eighths of a count away from the target at the middle tap locks about e / (8
s) taps from it, where s is the band's count step per tap on the side the level lies on. The logic
multiplies e by a weight w inversely proportional to that step and keeps the band with the least
product. An exact tie of products keeps the lower band. Errors beyond 127 counts are capped, far
outside any band that can lock.

The weights are a small table, `rtl/illoc_band_table.svh`, written by `model/bands.py` (`make
bands`) from the committed parameter sets of tt, ss and ff. For each set, every band's frequency
step from tap 4 to tap 3 and from tap 4 to tap 5 is divided by that set's mean step, and the three
sets are averaged. Only the ratios between bands and sides enter the comparison, so the corner's
overall gain cancels, and the ratios move by about 2% between corners. The curves bend over above
the middle, so each band's step above is 8 to 11% smaller than its step below, and the steps fall
by about 3% from one band to the next.

| Band | Step below, relative | Step above, relative | w below (count over target) | w above (count under target) |
|---|---|---|---|---|
| 0 | 1.074 | 0.984 | 119 | 130 |
| 1 | 1.064 | 0.966 | 120 | 133 |
| 2 | 1.036 | 0.944 | 124 | 136 |
| 3 | 1.008 | 0.925 | 127 | 138 |

With the 24-cycle window e is a whole number of counts times 8, and the weights lie far closer
than a factor of 2, so in practice they decide only between bands that count equally far from the
target. Before this rule such a tie always kept the lower band, whose level then lay above the
middle, on the side where the curve is flatter.

As an example, take ss at N = 12 with bands 2 and 3 scaled to count 34 and 38 at the middle tap
against a target of 36 (the logic bench's case `band_tie_ss`). Both are 2 counts off, e = 16.
Band 2 counts under the target, so its level lies above the middle, and its product is 16 x 136
= 2176. Band 3 counts over it, 16 x 127 = 2032, so band 3 is kept. On the model's curves band 3
locks at 0.425 vdd and band 2 would have locked at 0.579 vdd.

The generator also checks the rule against the model's curves, and `make bands` prints the result.
Over the three sets scaled in frequency from 0.8 to 1.25, N = 8 to 12 and 16 phases of the count
window, the table keeps the band whose level lies nearest 0.5 vdd in 21020 of 21536 cases, against
20669 with equal weights. The level kept lies on average 0.0004 vdd further from the middle than the
nearest one (0.0010 with equal weights), and 0.072 vdd at worst (0.097). The misses left come from
the count's resolution of one edge, about 0.03 vdd at the middle tap. The table must be written
again whenever the parameter sets change, and a test compares the committed file with what `make
bands` writes.

## Band moves

The band nearest at 0.5 vdd does not always reach the target within the taps, because the curves
bend. When the outer tap does not pass the target (as below), the sequencer moves to the adjacent
band on that side and locates again, starting from that band's cs = 4 count of the band search.
Moves only ever go one way. A band that has been left is never revisited, so a target in a gap
between two bands ends in FAILED instead of swinging between them. The search also fails when it
would have to move past band 0 or band 3.

A tap brackets the target only when its count passes the target by a whole count. At N = 12 the
32-cycle target is 48, so a tap needs 49 or more searching up, and 47 or less searching down. One
count of the locate window is 2.1% of the ring's frequency, and a count equal to the target can
come from a tap up to that much short of it. At the middle tap such a count sends the search on to
the outer tap, and at the outer tap it moves the search to the adjacent band, as a short count
does. The exception is the outer tap of the last band the search may use, which is band 3
searching up, band 0 searching down, or a band entered by a move from the other side. There a
count that reaches the target is enough, because no band is left to try.

For example, a band 1 whose tap 6 runs at 590 MHz, 1.7% under 600 MHz, expects 47.2 edges in the
window and can count 48. Without the margin, taps 5 and 6 would be taken as the bracket, their gain
count would give dc = 2, below the trim table, and calibration would fail although band 2 holds
the target. With it, the search moves to band 2. The margin costs one locate window (1.02 us)
when the middle tap lands within a count of the target, and a band move adds up to two more.

## Gain at the lock level

The trim table holds the bandwidth row only while the measured gain is within about 20% of the
ring's slope where the loop locks. A chord over the two bracketing taps gives that slope while the
lock level lies well between them, but not when it sits on one of them where the band bends. At
tt, band 0 runs 500.0 MHz at tap 5, on the target at N = 10. The chord from tap 5 to tap 6 (about
307 MHz/V) is 25% under the slope at tap 5 (about 410 MHz/V), so the trim took too much pump
current and the loop came out at 2.81 MHz (note "Logic: the gain chord beside a tap at a bend").

The gain step therefore counts in half windows of 128 cycles. After the first two, at taps j and
j + 1 (counts c_j and c_j+1), it asks whether the lock level lies within a quarter of a step of
either tap. 3 c_j + c_j+1 is four times the count a quarter of a step above tap j, so when it
passes 64 N the level is that close to tap j. The third window then counts at tap j - 1, the
chord from j - 1 to j + 1, centred on tap j, gives dc, and the loop closes from tap j. The same
test the other way, 3 c_j+1 + c_j under 64 N, takes the chord from tap j to j + 2 and closes from
tap j + 1. A chord over two steps counted for 128 cycles gives the same dc as one step counted for
256, so the trim table reads either. The test is left out where the tap beyond would fall outside
taps 2 to 6, which calibration uses. When the level is clear of both taps, taps j + 1 and j are
counted once more in that order, so each tap has 256 cycles as before, and a linear drift of the
ring during the step adds equally to both sums and cancels in dc.

The gain step takes 588 cycles (11.76 us) in the common case, 38 more than the two 256-cycle
windows before it, and 441 cycles (8.82 us) when the level sits on a tap.

## Counting fb edges across the clock boundary

fb is the divider's output, up to 200 MHz during calibration. A 12-bit counter runs in the fb
domain and keeps a registered Gray copy, so only one bit changes per fb edge. Its reset comes from
`rst_n` through two flops clocked by fb, which release it cleanly on an fb edge. The Gray value
crosses through two flops clocked on the falling edge of `clk_ref`. In lock the fb edges sit next
to the reference's rising edges, so sampling half a period away keeps the first flop clear of
them. The next rising edge registers the sample's binary value as `count`. Only the
Gray-to-binary conversion has the half period, and everything that reads the count has a whole
one. Every count is a difference of two such values, modulo 4096. The crossing and the register
add about 2.5 cycles of latency, which is the same at both ends of a window and cancels.

## Lock and loss of lock

The lock detector keeps `phase = fb count - reference count` and, from the moment it is armed,
the slip as the change of that phase. In ACQUIRE it counts consecutive cycles with a slip within
+-1. A slip beyond that re-zeros the slip and restarts the count, and 128 consecutive good cycles
give lock. The sequencer fails if lock has not come 500 cycles after the loop was closed.

The slip is a register, so each decision comes a cycle after the phase it was made on. A re-zero
therefore takes its new origin from that phase (`last_phase`), not from the current one, and the
detector decides exactly as an unregistered slip would, one cycle later. With the count's own
register, lock comes 133 cycles after the last slip in the sequence testbench.

Once locked, the slip is measured again from the moment of lock. When it reaches +-2 we have lost
lock, so `oe` and `lock` fall and the sticky `lol` bit is set for software. With `relock` set, the sequencer
goes back to START and calibrates again. This happens on every loss event, whether or not `lol`
has been cleared. Three such restarts in a row are allowed, and the count of restarts is cleared
once lock has been held for 1024 cycles. A fourth loss without that hold sets cal_fail. A retrack
of the window monitor (below) counts as one of these restarts. With `relock` clear, the sequencer
goes to UNLOCKED and leaves the loop running.

A write to S while locked goes to `m` at once. The loop then slips, and with `relock` set it
calibrates again at the new N. A write of S during calibration waits until the loop is locked,
and then does the same.

## Fractional mode

The divider (`m`, 7 to 15) and the phase selector (`ph`, one of the ring's ten phases) together
divide by N_int + F / 2^16. A MASH 1-1 on the ratio in tenths of a VCO period, W = 10 (N_int +
F / 2^16), gives every fb cycle a length y in tenths, whose modulus is y div 10 and whose phase
step is y mod 10 tenths later. The phase pointer wraps modulo 10 and a wrap adds nothing to the
modulus, since a move to a later phase already holds its own delay. The modulator is bit for bit
the model's (`model/mash.py`), and over K cycles its lengths add up to within a tenth of K W, so
every fb edge lies within 0.1 of a VCO period of where an ideal divider by N would put it.

For example, N = 11.5 gives W = 115 and y = 115 every cycle, so m stays 11 and ph runs 0, 5, 0,
5. N = 10.35 (N_int = 10, F = 0x599A) gives lengths of 103 and 104 in the pattern the
accumulators make, and N_int = 7 with F = 0xFFFF (N = 7.99998) gives lengths of 79 and 80, with
moduli of 7 and 8.

### Timing of m and ph

The modulator (`illoc_mash`) runs on fb. The divider takes `m` at its terminal count, in a window
that closes as fb rises, so the modulus written after fb edge k sets the count from edge k + 1.
The phase selector retimes a move into the next window in which both phases are low, inside the
cycle that has just begun. `ph` therefore trails `m` by one edge, and each cycle's modulus and its
phase move land in the same count cycle:

| After fb edge | m | ph |
|---|---|---|
| 1 (first with the modulator running) | modulus of cycle 1 | 0 |
| 2 | modulus of cycle 2 | phase after cycle 1's move |
| k | modulus of cycle k | phase after cycle k - 1's move |

Each 16-bit accumulator is cut into two 8-bit slices, the high slice a cycle behind the low one,
so no fb path holds more than an 8-bit add. A trial synthesis with whole 16-bit adds had a 7.2 ns
path against the 5 ns fb period (doc/notes/logic-mash-fb-timing.md). While run is low the slices
are preset to the state that the first three cycles leave, so the first edge with run high still
gives cycle 1. The word must reach the modulator two fb edges before run, and a new word reaches
`m` on the fifth fb edge after it.

### The word's crossing

The word in force (N_int, F) is a register of the clk_ref domain. `illoc_frac` takes it to fb by
a double buffer: a shadow copy is loaded while no transfer is in flight, a request toggles and
crosses two fb flops, the fb side loads the shadow into its own word and toggles an acknowledge
back through two clk_ref flops, and only then may the shadow take the next word. The shadow is
therefore still whenever the fb side reads it. A word written while another is in flight waits in
the register and follows it, so the last word written always arrives. Bit 2 of the fractional
register shows a transfer in flight. The modulator's `run` crosses on its own two-flop
synchroniser, and the sequencer raises it only when no transfer is in flight, so the fb side
always holds the word before the modulator starts.

While the modulator is stopped, `m` is 8 + S from a clk_ref register, as `s` reached the divider
before, so the integer mode keeps its timing exactly. The fb side switches `m` to the modulator on
the same fb edge on which the modulator gives its first cycle, and back on the edge on which it
stops.

### Start and stop

With the mode selected when calibration starts, the band search, locate and gain targets and the
trim's index are all taken at N_int + F / 2^16, with the divider at N = 8 as usual. The modulator
then starts with ACQUIRE, when the loop closes, rather than after an integer lock. We do it this
way because the tap that calibration leaves the loop at is the one nearest the lock level at the
fractional ratio. Closing at N_int first would pull the ring up to 11% away (8 against 8.99) and
the mode's start would then be a second step of the same size back. On the way the level would
also leave the point calibration chose: at ss, band 1 locks at 0.46 vdd at N = 8.99 but at 0.37 vdd
at N = 8 (committed ss parameter set). For the one or two reference cycles before run reaches fb,
`m` is N_int.

The mode can also be switched on while locked, as software does after an integer lock. The
modulator then starts at once and the loop sees a frequency step from 8 + S to the new ratio. The
calibration targets stay those of the integer N until the next calibration. The logic bench holds
lock through a step from 12 to 11.5 at tt, ss and ff. The same holds
for a new word written while running, which the modulator takes from its accumulators' current
state, and for the mode switched off, after which `m` returns to 8 + S and `ph` to 0 (a single
move of up to 0.9 of a VCO period). A loss of lock, a restart or pd stops the modulator, and a
relock calibrates again at the word in force.

### Lock detector in the fractional mode

The detector is unchanged: it counts whole fb cycles against reference cycles, lock takes 128
cycles within a slip of 1, and a slip of 2 since lock is a loss. In lock the modulator moves each
fb edge by at most 0.1 of a VCO period from the ideal divider's (at most 0.25 ns, about 1% of a
reference cycle), and the spacing errors of the phases add a few ps, so the fractional count
needs no more allowance than the integer one.

### Refused words

The word is written as N_int (address 11), F's low byte (12) and F's high byte (13). The first two
are staged, and the write of the high byte checks the whole word and takes it. A word is taken
only when every length the modulator can give, from 10 N_int + floor(10 F / 2^16) - 1 to that + 2
tenths while 10 F mod 2^16 is not 0, splits into a modulus of 7 to 15 (`mash.allowed`). N_int must
lie from 7 to 14, and with that the only words that could ask for 6 are N_int = 7 with F from 1 to
6553. A refused word leaves the word in force as it was and sets the sticky bit `refused`.
Addresses 11 to 13 always read the word in force, so reading them back after a write shows whether
it was taken.

## Output gate

`oe` enables the glitch-free gate in the output buffer, which keeps `out` low while it is closed.
The gate must stay closed through calibration, where the band search runs the ring up to about 1.7
times the top of the range (band 3 of the ff set), and through every relock. `oe` therefore rises
with `lock`, on the edge after lock is declared, and falls on the edge where the sequencer sees a
loss of lock, a retrack, a restart or enable = 0, one cycle ahead of `lock`. It is low out of reset and in
every state but LOCKED, so it is never high with pd or cal. With relock clear a loss leaves it low
in UNLOCKED even if the loop pulls in again. `oe` is a plain register of the clk_ref domain, and the
buffer retimes it by the ring's own clock. Software reads it at address 8.

## Window monitor

Once calibrated, the lock level moves with temperature inside the band that calibration chose, and
the pump is characterised only from 0.25 to 0.75 vdd. The monitor cell (`illoc_mon`) compares
vctrl with two taps of the bias ladder, vlo = 2/8 vdd and vhi = 6/8 vdd. It gives the logic `lo`
while vctrl lies below vlo and `hi` while it lies above vhi, each with 10 to 30 mV of hysteresis,
and both at any phase of `clk_ref`. `illoc_window_trip` takes each through two flops on
`clk_ref` and counts the consecutive cycles in which either synchronised level is high while the
sequencer is in LOCKED. In every other state the count is held at 0. During calibration the buffer
forces vctrl onto taps 2 and 6, which are the comparators' own thresholds, and in ACQUIRE the loop
pulls in from a tap, so neither says anything about the lock level.

The 64th consecutive cycle outside is a trip. It sets the sticky bit of its side, `win_lo` or
`win_hi` in the window register (address 9), and the trip stands for as long as the level stays
outside. A burst of 63 cycles or fewer, from noise or a disturbance the loop recovers from, is
ignored. Counted from a change of the comparator's output, the trip acts on the 66th rising edge:
two edges through the synchroniser and 64 cycles outside. The output `warn` is high while either
window bit is set, so it rises with the trip and stays high until software clears the bits.
Writing 1 to a bit clears it, but a trip that still stands sets it again in the same cycle, so a
clear only holds once the level is back inside. Software can therefore read warn, or either bit,
as "the lock level has left the window since the last clear", and the register's bits 2 and 3 show
the synchronised `lo` and `hi` as they are now.

Without `retrack` (control bit 4, reset 0) a trip changes nothing else. The loop stays locked with
oe high, and software decides when to recalibrate. With `retrack` set, a trip in LOCKED is handled
like a loss of lock with relock on, before the lock is actually lost: oe falls on the edge that
sees the trip, lock a cycle later, and the sequencer restarts at START (step 2, bias and vctrl
settling). lol is not set, since no slip was seen. The restart counts toward the same limit as a
relock: three restarts in a row, cleared after 1024 cycles in lock, and the fourth trip or loss
without that hold sets cal_fail. A level that rests just past a threshold after every calibration
therefore ends in FAILED after three recalibrations instead of cycling for ever. A retrack acts
whether or not relock is set. When a loss and a trip fall in the same cycle the loss is handled,
so with relock clear the sequencer still goes to UNLOCKED.

As an example, take the logic bench's case `drift_past_window_retrack` (model around the logic,
run of commit f10c844). At tt, N = 12, the logic locks in band 1 at 0.479 vdd after 20.54 us.
From 100 cycles later the model's ring curves are slowed to 0.817 of the tt set's over 1000
cycles, which would move the level to 0.79 vdd. `hi` rises as vctrl passes vhi + 10 mV, and the
trip comes at 43.32 us with the loop still locked. oe falls on that edge, the logic calibrates
again on the slower ring, and it locks in band 2 at 60.88 us with one restart counted and lol
clear. The same run without retrack (`drift_past_window`) trips at the same moment and stays
locked in band 1, with vctrl at 0.79 vdd, warn high and the window register at 0x0a.

## Ports

Every output except `rdata`, `m` and `ph` is a register on the rising edge of `clk_ref`. The output registers
follow the sequencer's state one cycle later, except that `oe` falls on the same edge as the
state leaves LOCKED.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk_ref | in | 1 | 50 MHz reference |
| rst_n | in | 1 | Asynchronous reset, active low, released on a rising edge of clk_ref by the SoC's reset synchroniser |
| fb | in | 1 | Divider output, its own clock domain |
| lo | in | 1 | Window monitor: vctrl below 2/8 vdd, asynchronous |
| hi | in | 1 | Window monitor: vctrl above 6/8 vdd, asynchronous |
| addr | in | 4 | Register address |
| wdata | in | 8 | Write data, taken on a rising edge of clk_ref with we = 1 |
| we | in | 1 | Write enable |
| rdata | out | 8 | Read data, combinational from addr |
| pd | out | 1 | Power-down of the analog blocks |
| band | out | 2 | Ring band |
| ic | out | 3 | Pump code k, current 8 (k + 1) uA |
| rt | out | 2 | Filter R trim |
| m | out | 4 | Divider modulus, 7 to 15: 8 + S in the integer mode, the modulator's in the fractional mode. Timed against fb |
| ph | out | 4 | Phase selection, 0 to 9, 0 in the integer mode. An fb-domain register |
| cal | out | 1 | Buffer forces vctrl to vcal, R shorted, PFD held reset |
| cs | out | 3 | vcal tap j, vcal = j / 8 vdd |
| oe | out | 1 | Output gate enable, high while locked |
| lock | out | 1 | Loop locked |
| lol | out | 1 | Loss of lock seen, sticky |
| cal_fail | out | 1 | Calibration failed |
| warn | out | 1 | A window trip since the last clear: win_lo or win_hi set |

## Registers

| Addr | Name | Bits | Access | Reset | Description |
|---|---|---|---|---|---|
| 0 | control | [0] enable | RW | 1 | 0 holds the sequencer in IDLE |
| | | [1] restart | W | 0 | Writing 1 restarts at IDLE. Reads 0 |
| | | [2] relock | RW | 1 | Recalibrate on loss of lock |
| | | [3] override | RW | 0 | Apply the override codes in place of the calibrated ones |
| | | [4] retrack | RW | 0 | Recalibrate on a window trip while locked |
| 1 | divide | [2:0] S | RW | 4 | N = 8 + S. Writes of 5, 6 and 7 are ignored |
| 2 | status | [0] lock | R | 0 | |
| | | [1] lol | R, W1C | 0 | Sticky loss of lock. Writing 1 clears it |
| | | [2] cal_fail | R | 0 | |
| | | [3] cal_done | R | 0 | Set on lock, cleared when calibration starts again or fails |
| | | [7:4] state | R | 0 | Sequencer state code |
| 3 | codes | [1:0] band, [4:2] k, [6:5] rt | R | 0x29 | Codes applied at the outputs |
| 4 | override | [1:0] band, [4:2] k, [6:5] rt | RW | 0x29 | Codes applied when override = 1 |
| 5 | count low | [7:0] | R | 0 | Last window count, low byte |
| 6 | count high | [3:0] | R | 0 | Last window count, high bits |
| 7 | dc | [7:0] | R | 0 | Last gain count difference, limited to 0 to 255 |
| 8 | output | [0] oe | R | 0 | Output gate enable as applied |
| 9 | window | [0] win_lo | R, W1C | 0 | Sticky: vctrl held below vlo for 64 cycles while locked. Writing 1 clears it once lo is low |
| | | [1] win_hi | R, W1C | 0 | Sticky: vctrl held above vhi for 64 cycles while locked. Writing 1 clears it once hi is low |
| | | [2] lo | R | 0 | lo after the synchroniser |
| | | [3] hi | R | 0 | hi after the synchroniser |
| 10 | fractional | [0] mode | RW | 0 | 1 selects the fractional mode: calibration aims at the word, and the modulator runs while the loop is closed |
| | | [1] refused | R, W1C | 0 | Sticky: the last word written was refused. Writing 1 clears it |
| | | [2] pending | R | 0 | A word is on its way to the fb domain |
| | | [3] run | R | 0 | The modulator is asked to run |
| 11 | word N_int | [3:0] | RW | 12 | N_int, 7 to 14. A write is staged, a read gives the word in force |
| 12 | word F low | [7:0] | RW | 0 | F bits 7 to 0. A write is staged, a read gives the word in force |
| 13 | word F high | [7:0] | RW | 0 | F bits 15 to 8. A write takes the staged N_int and low byte with it, or refuses all three |

Unused bits and addresses 14 and 15 read 0.

## Parameters

The cycle counts are parameters of `illoc_ctrl` so that a testbench can see them by name. The
defaults are the design values and should be kept.

| Parameter | Default | Meaning |
|---|---|---|
| STEP2 | 128 | Cycles in START |
| BAND_SETTLE, BAND_COUNT | 4, 24 | Band search window |
| LOCATE_SETTLE, LOCATE_COUNT | 16, 32 | Locate window |
| GAIN_SETTLE, GAIN_COUNT | 16, 256 | Gain window |
| ACQUIRE_TIMEOUT | 500 | Cycles allowed from closing the loop to lock |
| LOCK_COUNT, LOCK_SLIP | 128, 1 | Consecutive cycles within +-LOCK_SLIP for lock |
| LOSS_SLIP | 2 | Slip since lock that counts as a loss |
| RETRY_HOLD, RETRY_LIMIT | 1024, 3 | Restarts allowed in a row, and the lock hold that clears them |
| TRIP_COUNT | 64 | Consecutive cycles outside the window, while locked, for a trip |

## Trim table

`illoc_trim` includes `illoc_trim_table.svh`, which the model's generator writes into `rtl/`. It
holds TRIM_BINS (4 to 64) and the packed vectors TRIM_EDGE (12 bits a bin, four times the bin's
lowest x = dc x 8 / N), TRIM_K and TRIM_RT, bin 0 in the low bits. The Makefile takes the one in
`rtl/` first and falls back to a local stand-in under `build/rtl/`, and stops with a message when
neither is there. The trim compares 512 dc with TRIM_EDGE[i] x 16 N, with N rounded to the nearest
sixteenth (0.4% at N = 8 at worst), which gives exactly the integer rule at integer N. The self-checks below use their own table, `tests/rtl/illoc_trim_table.svh`.

`illoc_ctrl` includes `illoc_band_table.svh` in the same way. It holds BAND_WEIGHT, eight weights
of 8 bits, entry 2 x band + side with side 1 for a level above the middle, entry 0 in the low
bits. It has no stand-in, so lint, the reset test and the logic bench stop when it is missing. The
sequence testbench reads the one in `rtl/`.

## Checks

The figures below come from runs on this machine on the logic of commit f10c844. Lint and
synthesis read the generated trim and band tables in `rtl/`, the trim and sequence testbenches
their own 10-bin trim table in `tests/rtl/`, and the sequence testbench the band table in `rtl/`.

| Check | Command | Result |
|---|---|---|
| Lint and synthesis | `make lint` | Verilator `-Wall` clean, Yosys with no warning and no latch: 558 flops, 6263 generic cells with the fractional mode (352 and 3106 before it, 337 and 3016 before the window monitor) |
| Reset test | `make reset-test` | No unknown output or rdata at any address over 600 cycles after reset, oe low in reset and with pd or cal high, pd high with oe low for 20 cycles after enable = 0, and warn low with the window bits clear throughout, with hi held and lo toggling slower than the trip count, since the logic never locks here |
| Trim rule | see below | 6045 points, N = 8 to 12, dc from -8 to 1200, all matching |
| Sequence | see below | 19 cases, all pass |
| Modulator and word register | `pytest tests/test_mash_rtl.py` | `illoc_mash` against `model.mash` bit for bit, ten words of 3000 cycles each, and the word register's refusals against `mash.allowed` for N_int 0 to 15 with twelve fractions each |
| Logic bench | `signoff sim signoff/illoc.toml logic --out build/logic` on commit f32494b | 56 cases (55 around the model and the reset test), none fails, one listed miss (`bent_curve`); frac_bw_min_mhz 1.889, frac_bw_max_mhz 2.179, frac_pm_min_deg 60.6 |
| Logic bench before the fractional mode | `signoff sim signoff/illoc.toml logic` | 37 cases (36 around the model and the reset test), none fails; in run K (the clean-clone CI of 78961c3) 38 cases, none fails, and one listed miss, `bent_curve` (below) |

The two self-checks are plain Icarus testbenches, and pytest runs both (`tests/test_rtl_selfchecks.py`),
so CI does too. By hand:

    iverilog -g2012 -Itests/rtl -Irtl -s illoc_trim_tb -o build/rtl/trim_tb.vvp \
        tests/rtl/illoc_trim_tb.sv rtl/illoc_trim.sv && vvp -n build/rtl/trim_tb.vvp
    iverilog -g2012 -Itests/rtl -Irtl -s illoc_sequence_tb -o build/rtl/sequence_tb.vvp \
        tests/rtl/illoc_sequence_tb.sv rtl/illoc_*.sv && vvp -n build/rtl/sequence_tb.vvp

The sequence testbench drives the logic with a behavioural ring, a frequency for each band and tap,
and a behavioural loop that puts fb on the reference 100 cycles after cal falls. Its cases cover a
nominal calibration, a band move, a gap between two bands met from either side, the top band, taps
within one count of the target (an outer tap above it, a band flat from tap 5 under it, and the top
band's outer tap on it), lock levels on a tap where a band bends (band 0 of the tt set at N = 10,
and a parabola through the target at a tap, searched up and down), a ring with no band fast enough and then a restart, a ring that stops
responding before the gain count, a loop that never pulls in, the lock count and slips of 1 and 2,
four losses in a row without clearing lol, losses after a held lock, relock off, the registers,
restarts during a gain window, S written while locked, a tie of counts in the band search, and the
window monitor. Its two cases hold both levels outside through calibration without a trip, check
that 63 cycles outside are ignored and 64 trip on the 66th edge after the level changes, that a
clear holds only once the level is back inside, that a trip without retrack leaves the loop locked,
that with retrack it drops oe and restarts at START with one restart counted and no lol, that a
level held outside after every lock ends in FAILED on the fourth trip, and that a retrack restarts
with relock off too. In
every cycle of every case it checks `oe` against the state before and after the edge: high only
from LOCKED to LOCKED, and more than 1000 cycles high over the run. The lock times it prints come
from that behavioural ring and loop, not from the transistor loop or the model:

| Case | Band, tap | dc | Lock after reset |
|---|---|---|---|
| Nominal, N = 12 | 2, 3 | 62 | 1127 cycles (22.5 us) |
| Band move, N = 12 | 2, 2 | 38 | 1263 cycles (25.3 us) |
| Top band, N = 12 | 3, 5 | 48 | 1173 cycles (23.5 us) |
| Outer tap 0.8% above the target, move down, N = 12 | 1, 5 | 39 | 1243 cycles (24.9 us) |
| Band 1 flat within one count from tap 5, N = 12 | 2, 2 | 37 | 1261 cycles (25.2 us) |
| Band 0 on the target at tap 5, N = 10 | 0, 5 | 37 | 926 cycles (18.5 us) |
| Parabola on the target at tap 5, N = 12 | 1, 5 | 38 | 931 cycles (18.6 us) |
| Parabola on the target at tap 3, searched down, N = 12 | 2, 3 | 39 | 929 cycles (18.6 us) |
| Counts 34 and 38 against 36 in bands 2 and 3, N = 12 | 3, 3 | 35 | 1127 cycles (22.5 us) |
| Counts 35 and 38, N = 12 | 2, 4 | 33 | 1102 cycles (22.0 us) |

In the band-move case, band 1's tap 6 runs 1.7% under the target and counts 48 against 48, so it
does not pass the target and the search moves to band 2. Before the count margin this case and the
band gap met from below ended in FAILED in band 1, as the note "Logic: two sequence cases hang on
one count of the locate window" describes. The longest lock among the cases, 25.3 us, takes one
band move and every locate window it can. It stays inside the 27 us that the architecture's "Other
budgets" section allows for lock from reset with one band move.

The logic bench holds the same kind of case on the model, `top_within_count`. There band 1 rises
to 0.7% under the target at tap 6, where it counts 48, and the case must lock in band 2. It locks
there in 23.08 us with k = 2 and rt = 3 (23.64 us with k = 3 and rt = 0 on the logic of commit
9a99372 and today's parameter sets). The case `level_on_tap` scales band 1 so that tap 5 sits on
the target where the band bends; it locks in band 1 at tap 5 in 18.64 us, and the bench asks the
trim's gain to lie within 0.85 to 1.15 of the slope there. On the logic before the count margin (commit b686327) the
same case ended in cal_fail in band 1, and every other case of the bench gave the same codes and
lock times on both.

Every case of the logic bench also checks `oe` in every cycle. It must be high only from a LOCKED
state to a LOCKED state, never with cal or pd, rise on the edge where lock rises and equal lock at
the end. The cases `two_losses`, `relock_exhausted` and `divide_taken` close and reopen the gate
through relocks, `restart_while_locked` writes a restart 100 cycles after lock, and
`power_down_while_locked` holds enable at 0 for 60 cycles and lets the logic calibrate again.

The window monitor's cases close the model's comparators (`model/timedomain.py`, `Window`) around
the logic: lo and hi from the model's vctrl at the end of each reference period against 2/8 and 6/8
vdd, each with a hysteresis of 20 mV centred on its tap (`WINDOW_HYSTERESIS_V`, until the monitor
bench measures the cell), and both low in power-down. Every `lock_*` case now runs 100 cycles past
lock and must end with warn low and both window bits clear. `drift_past_window` and
`drift_past_window_retrack` drift the ring past vhi as in the example above. `lo_for_63` forces lo
high for 63 cycles after lock, with retrack set, and must see no trip, no restart and no gap in oe.
`lo_for_64` forces it for 64 and must see warn and win_lo with the loop still locked. In
`resting_on_tap` every band of the tt set is scaled so that band 3's tap 6 runs 0.05% over 600
MHz, and hi's threshold is placed 15 mV low, inside the comparator's 25 mV budget. Calibration
then brackets the target with taps 5 and 6 every time and the level rests 2 mV under vhi, past
the threshold. With retrack set it must lock four times, each ended by a trip without a loss of
lock, and end in cal_fail. In the run of commit f10c844 the locks came at 21.56, 44.36, 67.16 and
89.96 us and cal_fail at 91.24 us.
The case `bent_curve` puts a knee 0.05 vdd above the lock level; with the compensated ring's tt set
band 1 runs 600 MHz right at tap 4, so every chord over the taps either side of the level takes in
the steeper part, and the trimmed loop reads 1.25 MHz and 57.6 deg in run K, under the 1.5 MHz row.
It stays in the bench as a listed miss, printed and counted (`listed_misses`) without failing it
(doc/notes/logic-gain-quarter-step.md). `bent_curve_mid_step` puts the same knee at tap 4 with
band 1 scaled so that the level lies midway between taps 3 and 4, where the chord over those two
taps stays below the knee, and must meet the rows.
The case `band_tie_ss` scales bands 2 and 3 of the ss set so that they count exactly 34 and 38
against 36 at the middle tap at N = 12. It must read those counts and lock within 27 us in the band
whose level on the model's curve lies nearest 0.5 vdd, which is band 3 at 0.425 vdd (band 2 would
lock at 0.579 vdd). It locks in band 3 at tap 3 in 20.52 us, with k = 4 and rt = 0. On the logic
before the band rule (commit f6a4787) every case the two benches share gave the same band, codes
and lock time, except `lock_ss_n12`, which locked in band 2 with k = 4 and rt = 1 then.

### Fractional cases

The fractional cases close the same model around the logic, with the model's divider in its
fractional mode (`model/timedomain.py`, Loop's `fractional`) on the word the logic holds while its
`run` is high. Each fb cycle's length comes from the logic's own `m` and `ph`, sampled after every
fb edge: m after edge k and the change of ph from edge k to k + 1 give the cycle from edge k + 1, in
tenths. A mean count is right when the lengths of K cycles add up to within 2 tenths of K W, which
any stretch of the modulator's output meets. Figures from `signoff sim signoff/illoc.toml logic
--out build/logic` on commit f32494b, model around the logic in Icarus, committed parameter sets:

| Case | What it does | Result |
|---|---|---|
| `frac_{tt,ss,ff}_n{8.99,10.5,11.99}` | Mode on from reset, lock, 100 cycles held | Every one locks within 20.46 us with no trip |
| `frac_band_ss_n8.99` | ss with band 0 scaled by 1.131, so that it runs 400 MHz at 0.568 vdd as the model bench's ss fits had it, mode on at 8.99 | Locks in band 1, whose level at 449.5 MHz (0.464 vdd) lies nearest the middle, where band 0 would need 0.680 vdd. The same set calibrated at N = 8 takes band 0 (a run by hand on the same commit) |
| `frac_after_lock_{tt,ss,ff}` | Lock at N = 12, then the mode on at 11.5, 600 fb cycles recorded | Lock held at every corner, mean count 11.5 exactly |
| `frac_sequence_tt` | N = 10.35 (F = 0x599A) from reset, 10,000 fb cycles from the first fractional one | m and ph equal `model.mash` at every edge, with ph one edge behind m; lock held |
| `frac_change_then_off_tt` | 11.5 from reset, 11.8 written 200 cycles after lock, mode off 900 cycles after lock | Lock held throughout, mean counts 11.5 and 11.8 in the two stretches, m = 12 and ph = 0 at the end |
| `frac_borrow_n8_tt`, `frac_borrow_n12_tt` | N_int 7 and 11 with F = 0xFFFF | Lock, moduli 7 and 8 (11 and 12) both used, mean count right |
| `frac_word_refused` | 7 + 0x0100, 15 + 0 and 6 + 0x8000 written after 10.35 | Each refused, `refused` set, 10.35 read back each time |

The trimmed loops at fractional N (small signal at the logic's band and codes, as the model bench
computes it):

| Corner | N | Band (k, rt) | Lock (us) | Bandwidth (MHz) | PM (deg) |
|---|---|---|---|---|---|
| tt | 8.99 | 0 (1, 2) | 20.46 | 2.031 | 62.0 |
| tt | 10.5 | 1 (1, 2) | 18.76 | 1.889 | 62.1 |
| tt | 11.99 | 1 (2, 1) | 17.74 | 2.094 | 62.0 |
| ss | 8.99 | 1 (2, 0) | 20.46 | 1.924 | 62.1 |
| ss | 10.5 | 2 (3, 0) | 20.46 | 2.133 | 62.0 |
| ss | 11.99 | 3 (3, 1) | 17.64 | 2.087 | 61.7 |
| ff | 8.99 | 0 (1, 0) | 20.46 | 2.179 | 60.6 |
| ff | 10.5 | 0 (1, 1) | 17.84 | 2.152 | 61.5 |
| ff | 11.99 | 0 (1, 3) | 17.62 | 2.167 | 62.0 |

With the mode off the logic behaves as before. On the same commit the drift bench (`signoff sim
signoff/illoc.toml drift --out build/drift`) gave every figure of run N again (margin 8.74% of vdd,
none unlocked, 1.59 to 2.38 MHz, 59.5 deg, trip 172 cycles ahead, no retrack miss), and the model
bench at tt (`signoff sim signoff/illoc.toml model --corner tt --out build/model`) gave 2.02 to 2.20
MHz, 61.2 to 62.0 deg and lock in 17.7 to 21.7 us, as in run N. The logic bench took 2.54 minutes
of wall time and 7.49 CPU-minutes on a machine shared with other runs. Its 38 integer cases alone,
run by hand in the same way, took 1.91 minutes and 5.7 CPU-minutes in the same state of the
machine, so the 18 fractional cases add about a quarter, most of it in `frac_sequence_tt` (10,800
reference cycles). The drift and model figures above come from commit a145f68, whose logic is
the same.

The model bench at tt, ss and ff (`signoff sim signoff/illoc.toml model --corner tt,ss,ff -j 3`,
logic of commit b8f9374) locks at every corner and N in the same band and with the same codes and
lock time as on the logic before the band rule (commit f6a4787, the same bench), except at ss, N =
12. There bands 2 and 3 read 34 and 38 at the middle tap, a tie of counts, which now goes to band
3. The levels come from each run's own block fits, which match the committed parameter sets.

| Corner | N | Band (k, rt) | Before | Lock level (vdd) | Lock (us) | Bandwidth (MHz) | PM (deg) |
|---|---|---|---|---|---|---|---|
| tt | 8 | 0 (1, 2) | same | 0.449 | 20.46 | 2.309 | 61.5 |
| tt | 9 | 0 (1, 3) | same | 0.532 | 20.46 | 2.211 | 61.2 |
| tt | 10 | 0 (2, 2) | same | 0.624 | 18.54 | 2.239 | 61.7 |
| tt | 11 | 1 (2, 1) | same | 0.396 | 20.54 | 2.203 | 62.0 |
| tt | 12 | 1 (3, 0) | same | 0.479 | 20.54 | 2.265 | 61.8 |
| ss | 8 | 0 (2, 1) | same | 0.568 | 20.46 | 2.244 | 61.3 |
| ss | 9 | 1 (2, 1) | same | 0.385 | 18.66 | 2.206 | 61.4 |
| ss | 10 | 1 (2, 2) | same | 0.489 | 17.62 | 2.188 | 60.7 |
| ss | 11 | 2 (2, 3) | same | 0.432 | 20.54 | 2.218 | 59.6 |
| ss | 12 | 3 (3, 2) | 2 (4, 1), 0.542 vdd, 2.450 MHz, 60.8 deg | 0.421 | 20.52 | 2.353 | 60.1 |
| ff | 8 | 0 (1, 0) | same | 0.340 | 21.48 | 2.140 | 60.5 |
| ff | 9 | 0 (1, 1) | same | 0.406 | 20.46 | 2.235 | 61.7 |
| ff | 10 | 0 (1, 2) | same | 0.472 | 20.46 | 2.302 | 62.0 |
| ff | 11 | 0 (2, 0) | same | 0.539 | 20.56 | 2.310 | 61.0 |
| ff | 12 | 0 (1, 3) | same | 0.610 | 20.56 | 1.915 | 62.1 |

kvco_local_over_table lies between 0.947 and 1.065 (1.081 before, at ss, N = 12). At ss, N = 12
the band kept is not the one whose level lies nearest the middle. Band 2 runs 34.88 counts at the
middle tap and lost almost a whole edge to the window's phase, so on its count alone band 3 looked
as near. With the phase the other way band 2 reads 35 and is kept, as before. The band kept leaves
more room for the drift that matters at this corner, because the ss set is taken at 125 C and a
ring cooled after calibration runs slower, so its vctrl rises from 0.421 vdd rather than from 0.542.
Every other corner and N kept the band nearest the middle.

The loop bench presets the band and codes of the N = 12 run at its corner, so at ss it now starts
in band 3 with k = 3 and rt = 2 and vctrl near 0.42 vdd. At tt and ff its preset did not change.
The loop bench was not run for this change.

Before that, registering the count and the slip made calibration a few cycles longer. The model bench at tt
(`signoff sim signoff/illoc.toml model --corner tt`) locks in 19.70, 19.70, 20.82, 19.78 and
19.78 us at N = 8 to 12, each 0.14 to 0.16 us later than the same bench on the logic before the
change. The codes, the bandwidth (2.07 to 2.29 MHz) and the phase margin did not move. The model
bench was not run again for the count margin, whose lock cases in the logic bench did not change.

## Layout flow

The logic goes through ORFS on ihp-sg13g2 with `flow/config.mk` and `flow/illoc_ctrl.sdc`.
`flow/run.sh` (or `make flow`) runs it into `build/flow`, and the bench `flow` runs the same
script with the argument `timing`, which stops after the final report (the bench needs its database
and SPEF) and leaves out the report's IR drop analysis and the merged GDS, and then times the
routed design. Yosys reads the SystemVerilog through `read_slang`, with
`rtl/` on the include path for the trim table. The seeds are fixed (`OR_SEED = 1`), so two runs
give the same layout.

The SDC has two clocks, asynchronous to each other:

| Clock | Port | Period | Why |
|---|---|---|---|
| clk_ref | clk_ref | 20 ns | The 50 MHz reference |
| fb | fb | 5 ns | fb is fastest during calibration, at N = 8 with the ring near its top. The extracted ring tops out near 1257 MHz at ff, so fb reaches about 157 MHz, and 200 MHz leaves 27% over that |

The Gray count crosses from fb into clk_ref under a `set_max_delay -ignore_clock_latency` of one fb
period and no hold check, so that a sample is never more than one count from a value the counter
held. rst_n reaches the fb domain only at its two-flop reset synchroniser and gets a bound of the
input budget plus one fb period. The fractional word's shadow and the modulator's run cross the other way
under the same `set_max_delay` of one fb period, with no hold check, since the shadow is held
while its request crosses two fb flops. `m` and `ph` are timed against fb with a budget of 2.5 ns,
half the fb period, for the divider's latch and the wire. `m` also keeps the clk_ref budget for
its integer path from a clk_ref register, and the paths from either clock to `m` timed against the
other clock are cut. lo and hi enter only at their two-flop synchronisers, at any phase
of clk_ref. They keep the input budget, which bounds the wire to the first flop, and their hold
check is cut, since it means nothing for an asynchronous level. Inputs and outputs have 4 ns budgets (min 0) that count from the
mean clock arrival at the registers (`at_mean_arrival` from the sign-off tool's `sdc.tcl`), inputs
are driven by sg13g2_buf_4 and outputs load 10 fF. The clock uncertainty is 0.1 ns for setup and
0.05 ns for hold.

The flow repairs the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty together with a
5% derate, early and late, and a hold margin of 0.1 ns. The ORFS settings that ihp-sg13g2 needs
are in the configuration: tracks at 0.48 um across and 0.42 um up on Metal1 to Metal5, a global
routing adjustment of 0.3 with Metal2 at 0.6, clock tree clusters of 8 sinks at most and buffers 100 um apart, fill
without decaps, and the timing repair moved after the clock tree (`flow/post_cts.tcl`, which reads
the SDC again with the tree built). The pins go on the top and bottom edges only. The Metal1 rails
run out to the left and right edges, and with clk_ref and fb placed beside two rail ends there the
detailed router needed 17 passes instead of 5. Note that the flow's `4_cts_final.rpt` is written
before the post-tree repair, so its hold figures are not the ones the layout ends with. The
Liberty files come from the kit (`libs.ref/sg13g2_stdcell/lib`, revision 0.1.4), not from the
flow's platform folder, which holds revision 0.1.3 of the same cells.

After the flow, `flow/run.sh` writes `6_final_timing.v` from the routed database with
`flow/timing_netlist.tcl`. It is `6_final.v` with the antenna diodes put back, which ORFS leaves out
of `6_final.v` as physical-only cells although the extraction puts their pins in the SPEF (note
"Flow: antenna diodes missing from the timed netlist"). The bench runs OpenSTA (`flow/sta.tcl`) on
`6_final_timing.v` and `6_final.spef`, once with the slow and once with the fast Liberty, each in
its own session, with the SDC and the 5% derate. It prints the worse of the two corners' setup and
hold slack, and as violations the detailed router's last DRC count (which must match its report)
plus the antenna check's net and pin violations. It fails on a missing report, on any line it cannot
read, on a check_setup or slew, capacitance and fanout report that is not empty, and on a loaded net
without parasitics.

Figures of the flow bench (`signoff sim signoff/illoc.toml flow --out build/flow_bench`) on
commit a145f68, the logic with the fractional mode, routed layout with extracted parasitics:

| Figure | Slow | Fast | Row |
|---|---|---|---|
| Worst setup slack (ns) | 0.375 | 2.040 | setup_slack: 0.375, at least 0 |
| Worst hold slack (ns) | 0.315 | 0.106 | hold_slack: 0.106, at least 0 |
| Routing DRC and antenna violations | | | route_violations: 0 + 0, exactly 0 |

The worst setup path at slow is now the fb side's word into the modulator's word register, through
the 20-bit add of 10 F (`fraction.fb_word[4]` to `fraction.mash.word_tenth[0]`), and at fast the
path from the modulator's modulus register to the `m` port. The worst hold path is the `ph[0]`
port from its register (0.106 ns at fast). The fractional mode roughly doubles the block: the
routed design covers 106534 um2 at 41% of the core, against 54581 um2 before. About 15000 um2 of
that is the trim's 33 comparisons, which multiply each bin's edge by N in sixteenths where they
took N in whole numbers before, about 11000 um2 the modulator and the word's crossing, and the
rest the 32-bit targets, the word registers and the hold buffers (trial synthesis with Yosys and
ABC on the slow Liberty: 74197 against 40197 um2). The bench's flow took 1713 s of wall time and
3124 s of CPU time with two cores, of which detailed routing took 1174 s, within the bench's
40 minutes.

Before the fractional mode, the flow bench on commit f10c844, the logic with the window monitor,
gave:

| Figure | Slow | Fast | Row |
|---|---|---|---|
| Worst setup slack (ns) | 2.115 | 3.730 | setup_slack: 2.115, at least 0 |
| Worst hold slack (ns) | 0.316 | 0.105 | hold_slack: 0.105, at least 0 |
| Routing DRC and antenna violations | | | route_violations: 0 + 0, exactly 0 |

On commit 91bd21a, the logic of commit b8f9374 without the monitor, the same bench gave 2.206 and
3.768 ns of setup slack and 0.297 and 0.089 ns of hold slack with no violation. With the global
routing adjustment at 0.3 on Metal2 as well, that logic gave 2.205 and 3.768 ns of setup slack and
0.290 and 0.086 ns of hold slack. On the logic of commit 9a99372 the figures were 2.152 and 3.742
ns of setup slack and 0.322 and 0.105 ns of hold slack, from `make flow` timed by the same
OpenSTA step.

On commit f10c844 the worst setup path at both corners was the fb counter's carry into the Gray
register at 200 MHz (`fb_binary[0]` to `fb_gray[10]` at slow), and the worst hold path the `warn`
output port from its register (0.105 ns at fast), beside the other output ports at 0.106 ns. On commit 91bd21a
synthesis gave 3950 cells (52279 um2), about 330 of them in the band search's multiply by a plain
Yosys and ABC mapping to the kit's typical Liberty. The routed block
covers 54581 um2, 44% of the core (54320 um2 and 42% before the monitor). The bench's flow took 897
s of wall time and 1518 s of CPU time with two cores, on a machine at a load of about 8, of which
detailed routing took 582 s of wall time. On commit 91bd21a, on a machine shared with other runs,
the flow took 393 s of wall time and 632 s of CPU time.

The same flow and timing on the logic before the count and the slip were registered (commit
8aa3693, run with `VERILOG_FILES` pointed at a copy of its `rtl/`) met timing too, but its worst
setup path at slow was the half period from `gray_sync[11]` through the slip, its magnitude and
the compare into `tap[2]`, with 0.99 ns of slack against 6.72 ns for the same start point now. In
that logic's synthesised netlist, timed at slow with ideal clocks and the derate, the worst path
from `gray_sync` (into `phase_origin`) had 3.38 ns, so wires and the clock tree took most of the
margin. It did not fail
here, as the review expected, but it was the one path of the block without room.

![illoc_ctrl routed](flow.png)

`doc/flow.png` is the flow's own routing image from `make flow` on commit 91bd21a, whose routed
database is the same as the bench's, with its caption added by `tools/plot_flow.py`. `make flow` runs the flow and draws it again.

## Simulation notes

The fb-domain flops reset on a falling edge of `rst_n` or on an fb edge while `rst_n` is low. A
testbench that starts `rst_n` at 0 by initialisation and keeps fb still through reset (the ring
does not run while pd = 1) gives those flops no event. The fb counter then stays unknown for the
whole run. Our testbenches drive `rst_n` from 1 to 0 at 1 ns, and a cocotb bench that assigns 0
to the undriven port gets the edge the same way.

Testbenches should sample the logic's registers away from the rising edge of `clk_ref`. Reading
the state at the rising edge races with the design's own updates, and a one-cycle state such as
TRIM can be missed. Our sequence testbench samples on the falling edge.
