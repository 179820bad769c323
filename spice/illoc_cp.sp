* Illoc charge pump and its idle-branch buffer

* Wide devices are drawn with ng, at most 8 um a finger, because the sg13_lv models go wrong above
* about 10 um a finger (CP: second pass, Failures met).

.subckt illoc_cp vdd vss up upb dn dnb ic0 ic1 ic2 cal vcal ib_cp ib_buf vctrl

* ---- Reference and code bank
xref   ib_cp ib_cp vdd vdd sg13_lv_pmos w=16u l=4u ng=2     ; 8 uA diode for the bias's sink. L = 4 um holds the bank to 0.5% while its drain moves with the code
xunit  bank  ib_cp vdd vdd sg13_lv_pmos w=15.7u l=4u ng=2   ; always on, and 2% narrow to cancel the mirrors' droop with the code
xleg1  leg1  ib_cp vdd vdd sg13_lv_pmos w=16u l=4u ng=2
xleg2  leg2  ib_cp vdd vdd sg13_lv_pmos w=16u l=4u ng=2 m=2
xleg4  leg4  ib_cp vdd vdd sg13_lv_pmos w=16u l=4u ng=2 m=4
xcode1 bank ic0 leg1 vss sg13_lv_nmos w=32u l=2u ng=4       ; 32 um a unit: at ss -40 C and k = 7 bank reaches 0.73 V, and the switch drops 22 mV
xcode2 bank ic1 leg2 vss sg13_lv_nmos w=64u l=2u ng=8       ; L = 2 um sits lower in threshold than 1 um at the same W/L, which dropped 70 mV there
xcode4 bank ic2 leg4 vss sg13_lv_nmos w=128u l=2u ng=16

* ---- Sink reference, sink and its copy to the source side
* The reference is a stacked diode, so the cascode gate (bank) follows the code current with no
* bias of its own. The NMOS devices run in weak or moderate inversion, and ngate spans 0.11 V
* (ff, 1.14 V, 125 C, k = 0) to 0.38 V (ss, 1.14 V, -40 C, k = 7). At the bottom of that range
* the mirrors sit at about 3 kT/q and are not quite saturated, so the sink and copy must see the
* reference's own drain voltage. The cascode diode's Vds is its Vgs, 60 mV there, and it needs
* more Vgs than the cascodes above the sink and copy, whose drains are high. It is drawn twice
* their width, which holds sinkm and copym 5 to 18 mV below ngate at k = 0 (22 mV above it with
* equal widths, and the copy 7% high).
xnstack bank  bank  ngate vss sg13_lv_nmos w=256u l=4u ng=32 ; cascode diode, twice the cascodes' width; its lower Vgs offsets the narrower mirror's in bank at ss, -40 C
xnref   ngate ngate vss   vss sg13_lv_nmos w=64u l=4u ng=8   ; 64 um puts ngate 20 mV higher than 96 um at ff, 125 C. L = 4 um for the sink's drain, 0.1 V below ngate at the window's low end
xsink   sinkm ngate vss   vss sg13_lv_nmos w=64u l=4u ng=8
xsinkc  sn    bank  sinkm vss sg13_lv_nmos w=128u l=4u ng=16 ; L = 4 um, so that DIBL at their high drains moves their Vgs little against the diode's
xcopy   copym ngate vss   vss sg13_lv_nmos w=64u l=4u ng=8
xcopyc  pgate bank  copym vss sg13_lv_nmos w=128u l=4u ng=16

* ---- Source reference and source, wide-swing
xpref   prefm pgate vdd   vdd sg13_lv_pmos w=64u l=2u ng=8     ; L = 2 um for output resistance
xprefc  pgate pcas  prefm vdd sg13_lv_pmos w=128u l=0.5u ng=16 ; wide, so its Vsg moves little with the code
xsource srcm  pgate vdd   vdd sg13_lv_pmos w=64u l=2u ng=8
xsourcc sp    pcas  srcm  vdd sg13_lv_pmos w=128u l=0.5u ng=16

* PMOS cascode bias. xpcasn runs a fifth to two fifths of the code current into a narrow diode, so
* pcas follows the code, and the source mirror keeps 54 mV (ss, -40 C, k = 0) to 206 mV (ff,
* 125 C, k = 7) across it.
xpcasn pcas ngate vss vss sg13_lv_nmos w=12u l=2u ng=2
xpcas  pcas pcas  vdd vdd sg13_lv_pmos w=4u l=0.5u

* ---- Local drivers
* We drive the switch gates here so their edges do not depend on the wire from the PFD. With slow
* edges the switches are still turning on at reset, and sp and sn move with the pulse width.
xdap nupb  upb  vdd vdd sg13_lv_pmos w=1.6u l=0.13u     ; 2.65 um on each PFD output
xdan nupb  upb  vss vss sg13_lv_nmos w=1.05u l=0.13u
xdbp nup   up   vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xdbn nup   up   vss vss sg13_lv_nmos w=1.05u l=0.13u
xdcp ndn   dn   vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xdcn ndn   dn   vss vss sg13_lv_nmos w=1.05u l=0.13u
xddp ndnb  dnb  vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xddn ndnb  dnb  vss vss sg13_lv_nmos w=1.05u l=0.13u
xgap gsup  nupb vdd vdd sg13_lv_pmos w=3.4u l=0.13u    ; gsup low while up is high; ratio keeps the handover make-before-break
xgan gsup  nupb vss vss sg13_lv_nmos w=2.7u l=0.13u
xgbp gsupi nup  vdd vdd sg13_lv_pmos w=3.4u l=0.13u
xgbn gsupi nup  vss vss sg13_lv_nmos w=2.7u l=0.13u
xgcp gsdn  ndn  vdd vdd sg13_lv_pmos w=2.5u l=0.13u    ; gsdn high while dn is high
xgcn gsdn  ndn  vss vss sg13_lv_nmos w=1.4u l=0.13u
xgdp gsdni ndnb vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xgdn gsdni ndnb vss vss sg13_lv_nmos w=1.4u l=0.13u

* ---- Steering switches and dummies
xsup  vctrl gsup  sp vdd sg13_lv_pmos w=8u l=0.13u    ; up: source into vctrl
xsupi vbuf  gsupi sp vdd sg13_lv_pmos w=8u l=0.13u    ; idle: source into vbuf
xsdn  vctrl gsdn  sn vss sg13_lv_nmos w=4u l=0.13u    ; dn: sink from vctrl
xsdni vbuf  gsdni sn vss sg13_lv_nmos w=4u l=0.13u    ; idle: sink from vbuf
xdup  vctrl gsupi vctrl vdd sg13_lv_pmos w=4u l=0.13u ; dummy, half of xsup, opposite phase: cancels its channel charge on vctrl
xdsn  vctrl gsdni vctrl vss sg13_lv_nmos w=2u l=0.13u ; dummy, half of xsdn
xlup  vdd   gsup  vdd vdd sg13_lv_pmos w=4u l=0.13u   ; gate load only: 12 um on gsup, as on gsupi
xldn  vss   gsdn  vss vss sg13_lv_nmos w=2u l=0.13u   ; gate load only: 6 um on gsdn, as on gsdni

* ---- Buffer bias
* cal = 1 opens xboost and leaves xbiasa alone on ib_buf, so every buffer current rises twelvefold.
* The PMOS bias devices are short so that bp carries little gate charge. It must settle within
* a few ns of cal falling, because the buffer's inputs hang on vctrl.
xbiasa bp bp    vdd vdd sg13_lv_pmos w=1.5u l=0.26u       ; 0.8 uA in idle, all of ib_buf in cal
xbiasb bp bp    boost vdd sg13_lv_pmos w=16.5u l=0.26u ng=3
xboost boost cal vdd vdd sg13_lv_pmos w=4u l=0.13u
xrcas  bp ib_buf vss rppd w=1u l=40u                      ; 10 kOhm puts the PMOS cascode gate (ib_buf) 0.09 to 0.15 V below bp, the top sources' room
xncopy bn bp vdd vdd sg13_lv_pmos w=18u l=0.26u ng=3      ; equal to ib_buf in idle, twelve times it in cal
xnbias bn bn vss vss sg13_lv_nmos w=20u l=1u ng=3

* ---- Unity-gain buffer: folded cascode, NMOS and PMOS inputs
xtailn tailn bn   vss   vss sg13_lv_nmos w=60u l=1u ng=8      ; 30 uA, 360 uA in cal
xinn1  fold1 inp  tailn vss sg13_lv_nmos w=64u l=0.26u ng=8   ; near weak inversion at 180 uA for gm in cal, and short to keep its gate load on vctrl small
xinn2  fold2 vbuf tailn vss sg13_lv_nmos w=64u l=0.26u ng=8
xtailp tailp bp   vdd   vdd sg13_lv_pmos w=36u l=0.26u ng=5    ; 20 uA. The PMOS pair carries the low end of the window
xinp1  low1  inp  tailp vdd sg13_lv_pmos w=20u l=0.26u ng=3
xinp2  low2  vbuf tailp vdd sg13_lv_pmos w=20u l=0.26u ng=3
xtop1  fold1 bp   vdd   vdd sg13_lv_pmos w=56u l=0.26u ng=7    ; 31 uA, 370 uA in cal
xtop2  fold2 bp   vdd   vdd sg13_lv_pmos w=56u l=0.26u ng=7
xpc1   mirror ib_buf fold1 vdd sg13_lv_pmos w=40u l=0.26u ng=5 ; short, since its gate and xrcas set how fast the buffer recovers after cal
xpc2   vbuf   ib_buf fold2 vdd sg13_lv_pmos w=40u l=0.26u ng=5
* The bottom mirror biases itself: its cascodes (L = 0.5 um) have a lower threshold than the
* mirror devices (L = 0.18 um), which leaves 0.10-0.12 V across the mirror with both gates on
* one node.
xnc1   mirror mirror low1 vss sg13_lv_nmos w=96u l=0.5u ng=12
xnc2   vbuf   mirror low2 vss sg13_lv_nmos w=96u l=0.5u ng=12
xlow1  low1   mirror vss  vss sg13_lv_nmos w=48u l=0.18u ng=6
xlow2  low2   mirror vss  vss sg13_lv_nmos w=48u l=0.18u ng=6
xcb    vbuf vss cap_cmim w=25.8u l=25.8u                         ; 1.0 pF holds vbuf while the current steers and is the dominant pole in lock

* ---- Calibration switches
xcalp calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u
xcaln calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u
xinrn inp calb vctrl vss sg13_lv_nmos w=1u l=0.13u
xinrp inp cal  vctrl vdd sg13_lv_pmos w=2u l=0.13u
xincn inp cal  vcal  vss sg13_lv_nmos w=1u l=0.13u
xincp inp calb vcal  vdd sg13_lv_pmos w=2u l=0.13u
xoutn vctrl cal  vbuf vss sg13_lv_nmos w=64u l=0.13u ng=8       ; equal widths, so their channel charges cancel on vctrl when cal falls
xoutp vctrl calb vbuf vdd sg13_lv_pmos w=64u l=0.13u ng=8       ; 64 um: at ss, -40 C the NMOS is nearly off near 0.7 V, and Ron (210 Ohm) is in series with C1 + C2
.ends illoc_cp
