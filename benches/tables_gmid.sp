gm/ID sweep of the six device flavours, 4 fins, l=20n, Vds = VDD/2
.param wire_scale=1
.param half={vdd/2}

vdd vdd 0 {vdd}
vgate_n gate_n 0 {half} ac 1
vgate_p vdd gate_p {half} ac 1

vdrain_nmos_lvt drain_nmos_lvt 0 {half}
vdrain_nmos_slvt drain_nmos_slvt 0 {half}
vdrain_nmos_rvt drain_nmos_rvt 0 {half}
Nnmos_lvt drain_nmos_lvt gate_n 0 0 nmos_lvt l=20n nfin=4
Nnmos_slvt drain_nmos_slvt gate_n 0 0 nmos_slvt l=20n nfin=4
Nnmos_rvt drain_nmos_rvt gate_n 0 0 nmos_rvt l=20n nfin=4

vdrain_pmos_lvt drain_pmos_lvt 0 {half}
vdrain_pmos_slvt drain_pmos_slvt 0 {half}
vdrain_pmos_rvt drain_pmos_rvt 0 {half}
Npmos_lvt drain_pmos_lvt gate_p vdd vdd pmos_lvt l=20n nfin=4
Npmos_slvt drain_pmos_slvt gate_p vdd vdd pmos_slvt l=20n nfin=4
Npmos_rvt drain_pmos_rvt gate_p vdd vdd pmos_rvt l=20n nfin=4

* gm, gds and cgg are the OSDI operating-point values, and the ac run at the end checks cgg against the gate current
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save @nnmos_lvt[gm] @nnmos_lvt[gds] @nnmos_lvt[cgg] @nnmos_lvt[ids]
save @nnmos_slvt[gm] @nnmos_slvt[gds] @nnmos_slvt[cgg] @nnmos_slvt[ids]
save @nnmos_rvt[gm] @nnmos_rvt[gds] @nnmos_rvt[cgg] @nnmos_rvt[ids]
save @npmos_lvt[gm] @npmos_lvt[gds] @npmos_lvt[cgg] @npmos_lvt[ids]
save @npmos_slvt[gm] @npmos_slvt[gds] @npmos_slvt[cgg] @npmos_slvt[ids]
save @npmos_rvt[gm] @npmos_rvt[gds] @npmos_rvt[cgg] @npmos_rvt[ids]
save i(vgate_n) i(vgate_p)
let top = @vdd[dc]
dc vgate_n 0 $&top 1m
wrdata gmid_nmos.txt @nnmos_lvt[gm] @nnmos_lvt[gds] @nnmos_lvt[cgg] @nnmos_lvt[ids] @nnmos_slvt[gm] @nnmos_slvt[gds] @nnmos_slvt[cgg] @nnmos_slvt[ids] @nnmos_rvt[gm] @nnmos_rvt[gds] @nnmos_rvt[cgg] @nnmos_rvt[ids]
let points_nmos = length(@nnmos_lvt[gm])
print points_nmos
dc vgate_p 0 $&top 1m
wrdata gmid_pmos.txt @npmos_lvt[gm] @npmos_lvt[gds] @npmos_lvt[cgg] @npmos_lvt[ids] @npmos_slvt[gm] @npmos_slvt[gds] @npmos_slvt[cgg] @npmos_slvt[ids] @npmos_rvt[gm] @npmos_rvt[gds] @npmos_rvt[cgg] @npmos_rvt[ids]
let points_pmos = length(@npmos_lvt[gm])
print points_pmos

op
let cgg_nmos = @nnmos_lvt[cgg] + @nnmos_slvt[cgg] + @nnmos_rvt[cgg]
let cgg_pmos = @npmos_lvt[cgg] + @npmos_slvt[cgg] + @npmos_rvt[cgg]
set cgg_nmos = $&cgg_nmos
set cgg_pmos = $&cgg_pmos
ac lin 1 1e9 1e9
let cgg_ratio_nmos = -imag(i(vgate_n))/(2*pi*1e9)/$cgg_nmos
let cgg_ratio_pmos = -imag(i(vgate_p))/(2*pi*1e9)/$cgg_pmos
print cgg_ratio_nmos cgg_ratio_pmos
.endc
.end
