* Illoc ring core alone at band 1, mid-window, on bench-side bias mirrors
vdd vdd 0 {vdd}

* Mirrors of illoc_ring_bias's six diodes, each fed its current at tt, band 1, vctrl = 0.5 vdd
* (.op of sweeps/ring_bias.toml, bench ring_bias_op). The currents stay at their tt values at
* every corner, so the row follows the ring alone.
ipa pA 0 175.28u
xdpa pA pA vdd vdd sg13_lv_pmos w=15u l=0.5u
ina vdd nA 289.2u
xdna nA nA 0 0 sg13_lv_nmos w=24.3u l=0.5u
ipb pB 0 150.23u
xdpb pB pB vdd vdd sg13_lv_pmos w=24u l=0.26u
inb vdd nB 152.47u
xdnb nB nB 0 0 sg13_lv_nmos w=14.4u l=0.26u
ipf pF 0 270.64u
xdpf pF pF vdd vdd sg13_lv_pmos w=21u l=0.5u
inf vdd nF 201.4u
xdnf nF nF 0 0 sg13_lv_nmos w=15u l=0.5u

* pd falls at 0.5 ns, through 1 kOhm
vpd pds 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rpd pds pd 1k
vpdb pdbs 0 pwl(0 0 0.5n 0 0.55n {vdd})
rpdb pdbs pdb 1k

xring vdd 0 pd pdb pA nA pB nB pF nF ckd ckb illoc_ring

* taps loaded as in illoc_vco: the route estimate, the divider's clock gate, the output buffer's input
cwd ckd 0 15f
xldn ckdl ckd 0 0 sg13_lv_nmos w=1u l=0.13u
xldp ckdl ckd vdd vdd sg13_lv_pmos w=1u l=0.13u
cwb ckb 0 15f
xlbn ckbl ckb 0 0 sg13_lv_nmos w=0.75u l=0.13u
xlbp ckbl ckb vdd vdd sg13_lv_pmos w=1.5u l=0.13u

.meas tran t_first when v(ckb)={vdd/2} rise=4
.meas tran t_last when v(ckb)={vdd/2} rise=16
.meas tran f_mhz param='12 / (t_last - t_first) / 1e6'
.control
set num_threads=1
* 16 rising edges of ckb come by 42 ns down to 400 MHz, the row's floor
tran 10p 50n 0 10p
quit
.endc
.end
