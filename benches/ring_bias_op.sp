* Illoc ring bias at band 1, vctrl = 0.5 vdd: the currents of its six diodes, for benches/ring.sp
vdd vdd 0 {vdd}
vc vctrl 0 {0.5*vdd}
vb0 b0 0 {vdd}
vb1 b1 0 0
vpd pd 0 0
xbias vdd 0 vctrl b0 b1 pd pdb pA nA pB nB pF nF illoc_ring_bias

.control
set num_threads=1
op
let i_pa_ua = 1e6 * @n.xbias.xdpa.nsg13_lv_pmos[ids]
let i_na_ua = 1e6 * @n.xbias.xdna.nsg13_lv_nmos[ids]
let i_pb_ua = 1e6 * @n.xbias.xdpb.nsg13_lv_pmos[ids]
let i_nb_ua = 1e6 * @n.xbias.xdnb.nsg13_lv_nmos[ids]
let i_pf_ua = 1e6 * @n.xbias.xdpf.nsg13_lv_pmos[ids]
let i_nf_ua = 1e6 * @n.xbias.xdnf.nsg13_lv_nmos[ids]
print i_pa_ua i_na_ua i_pb_ua i_nb_ua i_pf_ua i_nf_ua
.endc
.end
