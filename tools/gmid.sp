* gmid.sp: gm/ID sweep of sg13_lv devices
.param len=0.13u
vg g 0 0
vd d 0 0.6
egp gp 0 sp g 1
vdp dp 0 0.6
vbp bp 0 1.2
vsp sp 0 1.2
xn d g 0 0 sg13_lv_nmos w=10u l={len} ng=10
xp dp gp sp bp sg13_lv_pmos w=10u l={len} ng=10

.control
set num_threads=1
save @n.xn.nsg13_lv_nmos[ids] @n.xn.nsg13_lv_nmos[gm] @n.xn.nsg13_lv_nmos[gds] @n.xn.nsg13_lv_nmos[cgg] @n.xn.nsg13_lv_nmos[cgsol] @n.xn.nsg13_lv_nmos[cgdol] @n.xp.nsg13_lv_pmos[ids] @n.xp.nsg13_lv_pmos[gm] @n.xp.nsg13_lv_pmos[gds] @n.xp.nsg13_lv_pmos[cgg] @n.xp.nsg13_lv_pmos[cgsol] @n.xp.nsg13_lv_pmos[cgdol]
dc vg 0.2 1.0 0.005
wrdata gmid_raw.txt @n.xn.nsg13_lv_nmos[ids] @n.xn.nsg13_lv_nmos[gm] @n.xn.nsg13_lv_nmos[gds] @n.xn.nsg13_lv_nmos[cgg] @n.xn.nsg13_lv_nmos[cgsol] @n.xn.nsg13_lv_nmos[cgdol] @n.xp.nsg13_lv_pmos[ids] @n.xp.nsg13_lv_pmos[gm] @n.xp.nsg13_lv_pmos[gds] @n.xp.nsg13_lv_pmos[cgg] @n.xp.nsg13_lv_pmos[cgsol] @n.xp.nsg13_lv_pmos[cgdol]
.endc
.end
