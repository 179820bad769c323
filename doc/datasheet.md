# Illoc clock generator

Illoc makes a 400 to 600 MHz clock from a 50 MHz reference for SoCs in IHP SG13G2 1.2 V CMOS. It is
an integer-N charge-pump PLL (N = 8 to 12 in unit steps, with a fractional mode in the logic and the model) around a five-stage current-steering
interpolating ring oscillator. A small block of logic on the reference clock powers the loop up,
picks the ring's band, measures the ring's gain where the loop will lock, trims the pump current
and the filter resistor to hold the bandwidth and damping, closes the loop and watches lock. The
output stays low until lock is declared, behind a glitch-free gate in the output buffer. The
analog blocks are sg13_lv transistors with the kit's rppd and rsil resistors and cap_cmim capacitors. The
ring core is drawn; the other analog blocks and the logic's layout are described below with their
status.

```
            +-------+  up/upb   +---------+ vctrl  +----------------+ ckd  +-----------------+
 ref ----->-|  PFD  |---------->|   CP    |---+--->|  VCO: 5-stage  |----->| DIV: TSPC 2/3,  |--+--> fb
 (50 MHz)   |       |  dn/dnb   | +buffer |   |    |  A/B/AA/BB ring|      | N = m, 7 to 15  |  |
       +-->-|       |---------->| ic[2:0] |   |    |  b[1:0] bands  | ckb  +-----------------+  |
       |    +-------+           +---------+   |    +----------------+----> OBUF --> out (200 fF)
       |                                      |         oe (from the logic) --^ gate, retimed by ckb
       |   (held reset           ^ cal, vcal  LF: R (rt[1:0], shorted by cal) + C1, C2
       |    by cal)              |
       +------------------------ | ------------------------------- fb --------------------------+
  BIAS: beta multiplier; pump reference (vdd/8)/Rb, Rb of the filter's rppd unit; vcal ladder j/8 vdd.
  LOGIC (illoc_ctrl, on ref): sequencer, band search, gain trim, lock and loss of lock, oe, window, registers.
```

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.14 | 1.2 | 1.26 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Reference frequency | | 50 | | MHz |
| Feedback divide N | 8 | | 12 | |
| Output frequency (N x 50 MHz) | 400 | | 600 | MHz |
| Output load | | 200 | | fF |

The logic is clocked by the same 50 MHz reference. Every figure below was simulated at three corners
of process, supply and temperature: tt (1.2 V, 27 C), ss (1.14 V, 125 C, passives at their worst
case) and ff (1.26 V, -40 C, passives at their best case).

## Ports

The analog top, `illoc_top` (spice/illoc_top.sp), joins the eight analog cells. Its digital inputs
are 0/vdd levels from `illoc_ctrl`.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V supply and ground |
| ref | in | 50 MHz reference |
| pd | in | Power-down: bias, ring, divider and window monitor off, ring and divider held in a fixed state, lo and hi low, output gate closed, its retimer cleared while pd is high and the ring's output low |
| cal | in | Calibration: the pump's buffer forces vctrl to vcal, R is shorted and the PFD is held reset |
| b0, b1 | in | Ring band, 0 to 3, higher is faster |
| ic0, ic1, ic2 | in | Pump code k, Icp = 8 (k + 1) uA |
| rt0, rt1 | in | Filter resistor trim, R = R0 x (0.85, 1, 1.15, 1.3) |
| m0, m1, m2, m3 | in | Divider modulus N = m, 7 to 15, m0 the LSB. Sampled once a count: stable from T + 0.3 ns until T before fb rises (T the ck period) |
| cs0, cs1, cs2 | in | vcal tap j, vcal = j/8 vdd, j = 2 to 6 |
| oe | in | Output gate enable. Retimed by two flip-flops on the ring's falling edges, so the gate opens and closes only while the ring's output is low |
| out | out | Clock output into 200 fF, low while the gate is closed and while pd is high |
| fb | out | Divided clock, to the logic's fb input |
| lo | out | Window monitor: high while vctrl is below 2/8 vdd, with 10 to 30 mV of hysteresis; continuous-time, for a synchroniser in the logic |
| hi | out | Window monitor: high while vctrl is above 6/8 vdd, with 10 to 30 mV of hysteresis; continuous-time, for a synchroniser in the logic |
| vctrl | analog | Control voltage, for test only |

The logic, `illoc_ctrl` (rtl/illoc_ctrl.sv), is a synchronous block on `clk_ref`.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk_ref | in | 1 | 50 MHz reference |
| rst_n | in | 1 | Asynchronous reset, active low, released synchronously to clk_ref by the SoC |
| fb | in | 1 | Divider output, its own clock domain |
| lo | in | 1 | From the window monitor: vctrl below 2/8 vdd. Asynchronous, synchronised by two flops |
| hi | in | 1 | From the window monitor: vctrl above 6/8 vdd. Asynchronous, synchronised by two flops |
| addr | in | 4 | Register address |
| wdata | in | 8 | Write data, taken on a rising edge of clk_ref with we = 1 |
| we | in | 1 | Write enable |
| rdata | out | 8 | Read data, combinational from addr |
| pd, cal | out | 1 | To the analog top |
| band | out | 2 | To b1, b0 |
| ic | out | 3 | To ic2 to ic0 |
| rt | out | 2 | To rt1, rt0 |
| m | out | 4 | To m3 to m0: the divider's modulus, 8 + S in the integer mode and the modulator's in the fractional mode, in the fb domain |
| ph | out | 4 | Phase selection, 0 to 9, for the ring's ten phases (0 in the integer mode; the selector is a later block) |
| cs | out | 3 | To cs2 to cs0 |
| oe | out | 1 | To oe. High while locked; low out of reset, through calibration, on a loss of lock, a retrack, a restart and while pd is high |
| lock | out | 1 | Loop locked |
| lol | out | 1 | Loss of lock seen, sticky |
| cal_fail | out | 1 | Calibration failed |
| warn | out | 1 | The lock level has left the window since the last clear (win_lo or win_hi set) |

## Registers

| Addr | Name | Bits | Access | Reset | Description |
|---|---|---|---|---|---|
| 0 | control | [0] enable | RW | 1 | 0 holds the sequencer idle with pd = 1 |
| | | [1] restart | W | 0 | Writing 1 restarts calibration from reset. Reads 0 |
| | | [2] relock | RW | 1 | Recalibrate on loss of lock |
| | | [3] override | RW | 0 | Apply the override codes in place of the calibrated ones |
| | | [4] retrack | RW | 0 | Recalibrate when the window monitor trips while locked |
| 1 | divide | [2:0] S | RW | 4 | N = 8 + S. Writes of 5, 6 and 7 are ignored |
| 2 | status | [0] lock | R | 0 | |
| | | [1] lol | R, W1C | 0 | Sticky loss of lock. Writing 1 clears it |
| | | [2] cal_fail | R | 0 | |
| | | [3] cal_done | R | 0 | Set on lock, cleared when calibration starts again or fails |
| | | [7:4] state | R | 0 | Sequencer state (0 idle, 1 start, 2 band search, 3 locate, 4 gain, 5 trim, 6 acquire, 7 locked, 8 unlocked, 9 failed) |
| 3 | codes | [1:0] band, [4:2] k, [6:5] rt | R | 0x29 | Codes applied at the outputs |
| 4 | override | [1:0] band, [4:2] k, [6:5] rt | RW | 0x29 | Codes applied when override = 1 |
| 5 | count low | [7:0] | R | 0 | Last window count, low byte |
| 6 | count high | [3:0] | R | 0 | Last window count, high bits |
| 7 | dc | [7:0] | R | 0 | Last gain count difference, limited to 0 to 255 |
| 8 | output | [0] oe | R | 0 | Output gate enable as applied |
| 9 | window | [0] win_lo | R, W1C | 0 | Sticky: vctrl held below 2/8 vdd for 64 cycles while locked. Writing 1 clears it once lo is low |
| | | [1] win_hi | R, W1C | 0 | Sticky: vctrl held above 6/8 vdd for 64 cycles while locked. Writing 1 clears it once hi is low |
| | | [2] lo, [3] hi | R | 0 | The monitor's levels after the synchroniser |
| 10 | fractional | [0] mode | RW | 0 | Fractional mode: calibration aims at the word, and the modulator runs while the loop is closed |
| | | [1] refused | R, W1C | 0 | Sticky: the last word written was refused. Writing 1 clears it |
| | | [2] pending | R | 0 | A word is on its way to the fb domain |
| | | [3] run | R | 0 | The modulator is asked to run |
| 11 | word N_int | [3:0] | RW | 12 | N_int, 7 to 14. A write is staged, a read gives the word in force |
| 12 | word F low | [7:0] | RW | 0 | F bits 7 to 0. A write is staged, a read gives the word in force |
| 13 | word F high | [7:0] | RW | 0 | F bits 15 to 8. A write takes the staged N_int and low byte with it, or refuses all three |

Unused bits and addresses 14 and 15 read 0.

## Start-up and calibration

After reset the logic holds pd = 1 and cal = 1 with the default codes (band 1, k = 2, rt = 1,
cs = 4). Software writes S (N = 8 + S) and leaves enable set, and the sequencer then runs on its own.

| Step | What happens | Reference cycles |
|---|---|---|
| Start | pd falls, the bias starts and the pump's buffer forces vctrl to 0.5 vdd with R shorted | 128 |
| Band search | fb is counted over 24 cycles in each band at 0.5 vdd (divider at N = 8), and the band whose lock level, from its count and its slope, lies nearest 0.5 vdd is kept | 4 x 31 |
| Locate | counts at the middle and outer vcal taps on the target's side find two adjacent taps that bracket the target, each passing it by a whole count; a target beyond the window moves to the adjacent band | 51 a tap |
| Gain | 128-cycle counts at the two bracketing taps, then again in reverse order; when the lock level lies within a quarter of a step of one of them, one count at the tap beyond it instead, so that the chord is centred on the level. The difference dc measures Kvco where the loop will lock | 4 x 147, or 3 x 147 |
| Trim | (k, rt) from the trim table, indexed by dc x 8/N | 1 |
| Acquire | N takes its target, cal falls, the loop pulls in from the tap nearest the lock level | up to 500 |
| Locked | the slip between fb and ref counters stayed within one count for 128 cycles: lock = 1, cal_done = 1, oe = 1 | |

cal_fail is set when no band holds the target, when dc is below the table's least entry (a ring
that does not respond to vctrl), when the loop has not locked 500 cycles after cal falls, and after
three restarts in a row (losses of lock or retracks) without a lock held for 1024 cycles. Loss of lock is a slip of
two counts either way after lock; it clears lock and sets the sticky lol bit. With relock set the
sequencer calibrates again on every loss; with relock clear it leaves the loop running, unlocked.
A write of S while locked takes effect at once, and with relock set the loop recalibrates at the new
N. The override bit applies the override register's codes in place of the calibrated ones, for
test.

### Output gate

`out` stays low until the logic raises `oe`, on the same reference edge as `lock`. The gate
in `illoc_obuf` retimes `oe` through two flip-flops clocked on the ring's falling edges and joins
it to the ring's clock in a NAND, so it opens and closes only while the ring's output is low and
every pulse on `out` is whole. `out` follows the ring at most three ring periods after `oe` rises
and is held low at most three periods after `oe` falls. The logic drops `oe` on a loss-of-lock event, a
retrack, a restart, calibration and one reference cycle before pd rises, so an SoC can take the clock
while `oe` (register 8) is high.

pd closes the gate too. While pd is high and the ring's output is low, both flip-flops are held
cleared, so the gate closes in the low phase in which pd rises (a pulse under way when pd rises ends
whole) and stays closed through pd and the next start. After pd, and after a reset (rst_n) that
raises pd and lowers `oe` together, `out` stays low until `oe` rises and passes the retimer. With
`oe` held high through pd, `out` follows the ring from its third period after the restart. pd must
stay high for at least 5 ns, so that the ring is at rest when it falls, and the logic holds it for a
reference cycle at least. A pd that rises within about 2 ps of the last moment that still closes
the gate before the ring's next rising edge can cut that pulse short (a metastable window of the
asynchronous pd, 0.2 to 1.9 ps wide over the corners, about 1e-3 of a period at most).

| Gate bench, 600 MHz, eight phases each of oe, pd and a reset | Limit | tt | ss | ff |
|---|---|---|---|---|
| Shortest high or low pulse on out (% of the period) | at least 45 | 48.4 | 49.7 | 47.2 |
| Edges on out while the gate is closed or pd is high | 0 | 0 | 0 | 0 |
| Edges on out from three periods after a reset until oe rises again | 0 | 0 | 0 | 0 |
| Latest edge on out after a reset (periods) | | 0.73 | 0.76 | 0.67 |
| Cases where out rests high while closed, in pd or after a reset | | 0 | 0 | 0 |

The gate bench runs the ring bias, the extracted ring and the buffer into 200 fF (run K, the
clean-clone CI of commit 78961c3). A reset there holds pd for 12 ns and keeps
`oe` low for four periods after the ring's first edge.

### Band choice and temperature

The band search keeps the band whose lock level lies nearest 0.5 vdd, so that the ring has room to
drift either way with temperature once calibrated. It weighs each band's count error by the band's
step per vcal tap on the side the level lies on (doc/logic.md). The loop is not recalibrated while
it stays locked, so the lock level then moves with the die's temperature. The ring's bias holds
each band's frequency at 0.5 vdd within 5% of its 27 C value over -40 to 125 C (table below), so
the level moves little. The drift bench calibrates around the model at one end of the temperature
range and runs on the other end's parameter set without recalibration, at ss (1.14 V), tt (1.2 V)
and ff (1.26 V), N = 8 to 12, both ways (model on parameter sets from block fits at -40 and 125 C,
`make drift-params`; run K).

| Drift from one temperature end to the other after calibration | ss | tt | ff |
|---|---|---|---|
| Ring frequency change from -40 to 125 C at 0.5 vdd, bands 0 to 3 (%) | +3.7, +3.9, +7.1, +5.2 | -1.4, -1.3, -1.6, -2.7 | -4.2, -5.6, -6.2, -7.0 |
| Lock levels, before and after the drift (vdd) | 0.367 to 0.618 | 0.406 to 0.663 | 0.369 to 0.646 |
| Least distance from the window's edge (% of vdd) | 11.7 | 8.7 | 10.4 |
| Cases that lose lock | 0 of 10 | 0 of 10 | 0 of 10 |
| Bandwidth at the other end with the codes trimmed at the first (MHz) | 1.71 to 2.28 | 1.71 to 2.38 | 1.59 to 2.36 |
| Phase margin at the other end (deg) | 59.7 to 62.1 | 60.6 to 62.0 | 59.5 to 62.1 |

The frequency changes come from the tempco bench (extracted ring, each process at its supply), the
rest from the drift bench. Each band's frequency at 0.5 vdd (tempco bench, run K):

| Corner | Band | -40 C (MHz) | 27 C (MHz) | 125 C (MHz) | Change cold (%) | Change hot (%) |
|---|---|---|---|---|---|---|
| tt | 0 | 409.1 | 401.4 | 403.4 | +1.9 | +0.5 |
| tt | 1 | 612.5 | 602.2 | 604.8 | +1.7 | +0.4 |
| tt | 2 | 734.9 | 722.9 | 722.9 | +1.7 | +0.0 |
| tt | 3 | 829.3 | 812.1 | 807.1 | +2.1 | -0.6 |
| ss | 0 | 309.1 | 307.6 | 320.5 | +0.5 | +4.2 |
| ss | 1 | 449.5 | 449.5 | 467.1 | +0.0 | +3.9 |
| ss | 2 | 514.2 | 529.9 | 550.6 | -3.0 | +3.9 |
| ss | 3 | 580.2 | 592.3 | 610.6 | -2.1 | +3.1 |
| ff | 0 | 511.5 | 496.0 | 490.0 | +3.1 | -1.2 |
| ff | 1 | 793.7 | 768.0 | 749.0 | +3.3 | -2.5 |
| ff | 2 | 967.4 | 935.5 | 907.1 | +3.4 | -3.0 |
| ff | 3 | 1096.9 | 1058.0 | 1020.5 | +3.7 | -3.5 |

With the first ring bias, before the compensation, the bands ran 15 to 33% faster at 125 C than
at -40 C at ss, and a loop calibrated at 125 C at ss, N = 8 lost lock as the die cooled
(doc/notes/band-drift.md).

### Window monitor

The window monitor's comparators report vctrl below 2/8 vdd (`lo`) or above 6/8 vdd (`hi`). While
the loop is locked, the logic counts consecutive reference cycles with either level high, and 64
of them are a trip. A trip sets the sticky bit of its side in the window register and raises
`warn`, which stays high until software clears the bits (write 1 to each) with the level back
inside. Bursts of 63 cycles or fewer are ignored. With the control register's retrack bit set, a
trip while locked drops `oe` and recalibrates at once, before lock is lost. Each retrack counts as
a restart toward cal_fail, as a relock does, so a level that rests past a threshold after every
calibration ends in cal_fail after three recalibrations. Without retrack a trip changes nothing
else, and software can choose when to recalibrate (control register, restart).

On an excursion past the window on the model (ss, 125 C, N = 8, every ring curve slowed to 0.6 of
itself over 40 us, eight times what the bias is to hold; drift bench, run K), the monitor trips
172 reference cycles (3.4 us) before lock is lost without retrack, and with retrack the loop
recalibrates at the trip and relocks in band 3 with no loss of lock. The comparators there are the
model's, with 20 mV of hysteresis centred on each tap.

The window monitor in the analog top raises lo while vctrl lies below 2/8 vdd and hi while it
lies above 6/8 vdd, the window's edges, taken from the same ladder as vcal. The figures come from the monitor bench on the schematic, with the bias's real taps
and the logic's input as load (the monitor bench, 8 mismatch samples at each corner, run K). The
crossings' column is the worst of `signoff sim sweeps/crossings.toml monitor` at its four corners,
with 8 samples each (`make crossings` on commit 78961c3).

| Window monitor (the project's own rows) | Limit | tt | ss | ff | Crossings |
|---|---|---|---|---|---|
| Worst threshold from its tap, 8 samples (mV) | at most 25 | 17.2 | 19.7 | 15.8 | 22.5 |
| Hysteresis, both comparators, 8 samples (mV) | 10 to 30 | 18.4 to 21.1 | 20.8 to 24.6 | 16.2 to 19.7 | 13.2 to 25.9 |
| Supply power, worst state, 8 samples (uW) | at most 20 | 8.9 | 5.4 | 14.7 | 14.7 |
| Load on vctrl at 1 MHz, vctrl from 0 to vdd (fF) | at most 50 | 41.4 | 38.2 | 43.9 | 43.9 |
| Current in pd (nA) | | 0.1 | 8.8 | below 1 | 47 |

## Performance

The figures below come from the clean-clone CI run of commit 5940cb3 (`.ci/run`, run T of the
review table). Every row of the specification and every row of the project's own is met there, and
both sign-off configurations end in SIGNOFF PASS. The ring core is drawn, and every bench that
runs the ring simulates its extracted netlist (Magic, capacitance only). The other analog blocks
are schematic with estimated wire loads. The model's figures come from the sampled loop model, fed
by transistor fits of the blocks at the same corner, with the logic in Icarus around it. The loop
bench's figures come from the specification's two runs: a settling run with the ring and the
divider behavioural (fitted at the corner) and every other block on transistors, and ten reference
cycles of the whole loop on transistors (check runs).

| Parameter | Limit | tt | ss | ff | Source | Design budget |
|---|---|---|---|---|---|---|
| Lowest band's bottom, vctrl 0.25 vdd (MHz) | at most 400 | 241.5 | 194.8 | 311.2 | osc bench, extracted ring | at most 340 at ff |
| Highest band's top, vctrl 0.75 vdd (MHz) | at least 600 | 930.5 | 697.4 | 1257.0 | osc bench, extracted ring | at least 700 at ss (missed) |
| Least overlap of adjacent bands (%) | at least 10 | 30.1 | 33.3 | 25.9 | osc bench, extracted ring | at least 25 |
| Each band's frequency at 0.5 vdd, -40 to 125 C, against 27 C (%) | at most 5 (own row) | 2.11 | 4.18 | 3.68 | tempco bench, extracted ring | |
| Moduli 8 to 12 that divide wrongly, ring at its top | 0 | 0 | 0 | 0 | div bench, extracted ring | |
| Bias start-up (ns) | at most 2000 | 41.4 | 46.2 | 31.0 | bias bench, schematic | at most 1000 |
| Closed-loop bandwidth after trim, N = 8 to 12 (MHz) | 1.5 to 2.5 | 1.97 to 2.15 | 1.90 to 2.06 | 1.75 to 2.20 | model bench, model | |
| Phase margin after trim, N = 8 to 12 (deg) | at least 55 | 61.4 to 62.1 | 61.5 to 62.1 | 60.0 to 62.0 | model bench, model | |
| Lock from reset, N = 8 to 12 (us) | at most 30 | 17.7 to 21.7 | 17.6 to 20.5 | 17.6 to 20.6 | model bench, logic in Icarus around the model | at most 27 |
| Lock: spread of the settled phase error over 20 cycles (ps) | at most 20 | 1.4 | 0.6 | 5.1 | loop bench, settling run | |
| Output over reference frequency in lock, N = 12 | 11.99 to 12.01 | 12.0003 | 12.0012 | 12.0003 | loop bench, check runs on transistors with the extracted ring | |
| Static phase error (ps) | at most 150 | 12.4 | 26.3 | 7.6 | loop bench, settling run | at most 50 |
| Reference spur at 600 MHz (dBc) | at most -35 | -64.0 | -62.7 | -55.4 | loop bench, check runs on transistors with the extracted ring | at most -45 |
| Power at 600 MHz, out into 200 fF (mW) | at most 14 at tt | 3.45 | 3.13 | 3.97 | loop bench, check runs on transistors with the extracted ring | at most 5.6 |
| Model against the loop on a 300 ps reference step (%) | at most 20 | 6.4 | 10.7 | 10.2 | loop bench, model and settling run | |
| Output duty cycle with mismatch, 8 samples (%) | 45 to 55 | 50.0 to 51.8 | 47.9 to 50.2 | 51.5 to 53.5 | duty bench, extracted ring, gated buffer | 47 to 53 (missed at ff) |
| Output gate: shortest pulse on out through oe, pd and a reset (%) | at least 45 (own row) | 48.4 | 49.7 | 47.2 | gate bench, extracted ring | |
| Output gate: edges while closed, in pd or after a reset | 0 (own row) | 0 | 0 | 0 | gate bench, extracted ring | |
| Supply pushing at 600 MHz (%/%) | at most 1.5 (stretch) | 0.71 | 1.35 | 0.38 | supply bench, extracted ring | |
| Random jitter, 10 kHz to 25 MHz at 600 MHz (ps rms) | at most 12, stretch 9, at tt | 8.18 | | | jitter bench, estimate from ISF and .noise with each bias line one source common to every stage, extracted ring | at most 4 (missed) |
| Logic bench: failed cases, cases run | 0, at least 8 | 0, 56 | | | logic bench, logic in Icarus around each corner's model | |
| Routed logic: worst setup slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.375 | | | flow bench, routed layout with its parasitics | |
| Routed logic: worst hold slack (ns) | at least 0 | 0.106 | | | flow bench, routed layout with its parasitics | |
| Routed logic: routing DRC and antenna violations | 0 | 0 | | | flow bench, routed layout | |

The project's own rows on the pump bench (schematic, run T, with the top's wire estimates on up,
upb, dn and dnb) hold the PFD's net charge near lock at 1.06 to 1.12, 1.08 to 1.15 and 1.04 to
1.10 times Icp x skew for skews of 1 to 50 ps at tt, ss and ff (0.8 to 1.25), its reset pulse at
191, 238 and 153 ps (150 to 250), its dead zone at 1 ps, and the pump's code error at 1.10, 1.70
and 1.13% (at most 5%).

At N = 12 calibration leaves band 1, k = 2, rt = 1 at tt, band 3, k = 3, rt = 1 at ss and band 0,
k = 1, rt = 3 at ff. The ring's gain at the lock level there is 532, 409 and 609 MHz/V, and over
every corner and N it lies within 0.955 to 1.123 of the gain that the trim took from its count.

## Divider

`illoc_div` divides by N = m from 7 to 15 and takes m once a count, so the fractional logic can
write a new modulus on each fb edge: the value written on fb's edge k sets the count from edge
k + 1 to edge k + 2. Codes 4 to 6 divide by their value and codes 0 to 3 by 16 + m0. The first
count after pd falls uses m. The figures come from the schematic divider (div bench with the
extracted ring at the top of band 3, build/div_tt, div_ss and div_ff on the cells of commit
130a22e; fb's delay, power and pd current from scratch runs with a pulse clock).

| Parameter | Limit | tt | ss | ff |
|---|---|---|---|---|
| Moduli 8 to 12 that divide wrongly, ring at its top | 0 | 0 | 0 | 0 |
| Moduli 7 to 15 that divide wrongly, ring at its top | 0 (own row) | 0 | 0 | 0 |
| fb cycles counted wrongly with m switched on fb, of 37 | 0 (own row) | 0 | 0 | 0 |
| ck at the ring's top in the bench (MHz) | | 930.1 | 696.9 | 1257 |
| fb's rising edge after ck's, 600 MHz (ps) | | 269 | 379 | 206 |
| Power at 600 MHz (uW) | at most 1000 | 82 to 84 | 71 to 72 | 113 to 114 |
| Supply current in pd (nA) | | 2.6 | 16 | 530 at 125 C |

## Fractional mode

The fractional mode divides by N_int + F / 2^16 (N_int 7 to 14, F 16 bits) on the same ring and
filter. A MASH 1-1 in the logic, clocked by fb, works on the ratio in tenths of a VCO period. Each
fb cycle it gives a length y in tenths, which the divider takes as its modulus (y div 10, 7 to 15)
and the phase selector as a move of y mod 10 tenths to a later phase of the ring. A move to a later
phase holds its own delay, so the pointer's wrap from phase 9 to 0 adds nothing to the count. For
example, N = 11.5 gives y = 115 in every cycle, so m stays 11 and ph runs 0, 5, 0, 5. Steps of a
tenth rather than a whole period cut the modulator's quantisation noise tenfold.

The logic, the divider and the model hold the mode today. The ring's ten phases and the phase
selector are not built yet, so `ph` has no block to drive and the mode cannot yet be used on the
analog top. The figures below come from the model and from the logic in Icarus around it.

Software writes the word (addresses 11, 12 and 13, F's high byte last) and sets `mode` (address 10)
before enable or a restart. Calibration then runs in the integer mode with the divider at 8, its
band, locate and gain targets and the trim's index at the fractional ratio, and the modulator
starts when the loop closes. A word that would need a modulus outside 7 to 15 (N_int = 7 with F of
1 to 6553) is refused and sets `refused`. A new word can be written while the mode runs. It
crosses to the fb domain by a double buffer with a handshake, and `pending` shows it in flight.
Switching the mode on while locked in the integer mode steps the loop to the new ratio with lock
held, but calibration's targets then stay those of 8 + S until the next calibration.

| Parameter | Limit | Figure | Source |
|---|---|---|---|
| Mean count error over 2^16 fb cycles, five words (ppm) | at most 1 (own row) | 0 | frac bench, rtl/illoc_mash.sv in Icarus |
| fb cycles in which the RTL's modulus or phase differs from the model's, 2^17 cycles at each of five words | 0 (own row) | 0 | frac bench |
| Fractional spur, 99th percentile of 400 spacing-error draws at 0.4% of a period 3 sigma, worst of 64 fractions (dBc) | at most -40 (own row) | -42.91 (N = 8.01, 500 kHz) | frac bench, model on the tt set |
| The same at 1% of a period 3 sigma (dBc) | | -34.93 | frac bench, model on the tt set |
| Random jitter at 575 MHz with the quantisation in tenths (ps rms) | at most 12 at tt (own row) | 9.97 | jitter bench, estimate from ISF and .noise with each bias line one source common to every stage, extracted ring, plus a white MASH 1-1 quantiser through the model's loop |
| The same with whole-period steps (ps rms) | | 41.93 | jitter bench, the same estimate from ISF and .noise, each bias line one source common to every stage, extracted ring |
| Bandwidth after trim at N = 8.99, 10.5 and 11.99, tt, ss and ff (MHz) | 1.5 to 2.5 (own rows) | 1.84 to 2.20 | logic bench, model |
| Phase margin after trim, the same cases (deg) | at least 55 (own row) | 60.7 | logic bench, model |

The figures are those of run T, the clean-clone CI of the pump's local drivers. The spur and jitter are
model figures. The spur takes the loop that calibration aims at on the committed tt parameter set
(band nearest the window's middle, the trim table's codes), and the jitter bench takes its own
sources through the loop at N = 11.5 with the ring's spectra scaled to 575 MHz, not simulated there.

## Phase noise

ngspice has no periodic noise analysis, so the random jitter is an estimate from the ring's
impulse sensitivity (ISF) and the blocks' .noise, each bias line taken as one source common to every
stage, and each source shaped by the closed loop of the model at
the codes that calibration leaves (jitter bench, tt, run T). The reference is taken as a clean
crystal oscillator of assumed figures (-130, -145, -152 and -155 dBc/Hz at 1 kHz, 10 kHz, 100 kHz
and 1 MHz). L(1 MHz) at the output is -96.7 dBc/Hz.

| Source | rj (ps rms) | Budget (ps) |
|---|---|---|
| Ring devices, thermal | 4.00 | 2 |
| Ring devices, flicker | 2.92 | 2 |
| Bias lines A, B and AA, common to every stage | 2.44, 4.19, 3.31 (5.87 together) | 2 |
| The ring bias's temperature-compensating rsil parts and sinks | 2.06 | |
| Filter resistor | 1.74 | 1.5 |
| Pump | 0.81 | 1 |
| PFD, divider and reference | 0.06, 0.09, 0.15 (0.18 together) | 1 |
| Total | 8.18 | 4 |

![Output phase noise by source](phase_noise.png)

The plot is drawn from run E's jitter folder, before the output gate and the temperature
compensation, and does not show the compensating devices.

## Software and tools

The model and benches use numpy, scipy and matplotlib, and the logic's benches cocotb 2.1 on
Icarus Verilog. Every package that the specification names is served. The analog runs use
ngspice 45 with the kit's PSP models, and the logic's layout ORFS with OpenROAD on ihp-sg13g2.

## Open items

Every row of the specification and of the project's own is met in runs T and U. Open, in
`signoff/pending` with their figures: the design budgets for random jitter (8.18 ps against 4, an
estimate from ISF and .noise with each bias line one source common to every stage),
the highest band's top at ss (697.4 MHz against 700), the duty at ff (up to 53.5% against 53), the
pump's power at ss, 1.14 V, 125 C with bcs passives (0.309 mW against 0.3); the pd race window of the output gate; the fractional mode's
review items, since its phase selector and spread are not built yet; and the fifth review's open
items (the ring's retimed pd, the divider's program and swallow counters, the benches' shared
fits and the jitter bench's split of the compensating devices).

`signoff run --release` passed on both sign-off configurations on a clean clone of commit
e78ba9e. It has not been run on this design.
