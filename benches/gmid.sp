gmid: gm/ID sweep of the sg13_hv NMOS and PMOS for the tables
* W 10 um, |VDS| 1 V, VSB 0
.param vds=1.0 vsup=3.3
* bias
Vgn gn 0 0
Vdn dn 0 {vds}
Vsp sp 0 {vsup}
Vgp gp 0 {vsup}
Vdp dp 0 {vsup-vds}
* NMOS, one per length
XN1 dn gn 0 0 sg13_hv_nmos w=10u l=0.45u ng=1
XN2 dn gn 0 0 sg13_hv_nmos w=10u l=0.7u ng=1
XN3 dn gn 0 0 sg13_hv_nmos w=10u l=1u ng=1
XN4 dn gn 0 0 sg13_hv_nmos w=10u l=2u ng=1
XN5 dn gn 0 0 sg13_hv_nmos w=10u l=4u ng=1
XN6 dn gn 0 0 sg13_hv_nmos w=10u l=8u ng=1
* PMOS, one per length
XP1 dp gp sp sp sg13_hv_pmos w=10u l=0.45u ng=1
XP2 dp gp sp sp sg13_hv_pmos w=10u l=0.7u ng=1
XP3 dp gp sp sp sg13_hv_pmos w=10u l=1u ng=1
XP4 dp gp sp sp sg13_hv_pmos w=10u l=2u ng=1
XP5 dp gp sp sp sg13_hv_pmos w=10u l=4u ng=1
XP6 dp gp sp sp sg13_hv_pmos w=10u l=8u ng=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save @n.xn1.nsg13_hv_nmos[ids] @n.xn1.nsg13_hv_nmos[gm] @n.xn1.nsg13_hv_nmos[gds] @n.xn1.nsg13_hv_nmos[cgg] @n.xn1.nsg13_hv_nmos[vdss] @n.xn1.nsg13_hv_nmos[vth]
save @n.xn2.nsg13_hv_nmos[ids] @n.xn2.nsg13_hv_nmos[gm] @n.xn2.nsg13_hv_nmos[gds] @n.xn2.nsg13_hv_nmos[cgg] @n.xn2.nsg13_hv_nmos[vdss] @n.xn2.nsg13_hv_nmos[vth]
save @n.xn3.nsg13_hv_nmos[ids] @n.xn3.nsg13_hv_nmos[gm] @n.xn3.nsg13_hv_nmos[gds] @n.xn3.nsg13_hv_nmos[cgg] @n.xn3.nsg13_hv_nmos[vdss] @n.xn3.nsg13_hv_nmos[vth]
save @n.xn4.nsg13_hv_nmos[ids] @n.xn4.nsg13_hv_nmos[gm] @n.xn4.nsg13_hv_nmos[gds] @n.xn4.nsg13_hv_nmos[cgg] @n.xn4.nsg13_hv_nmos[vdss] @n.xn4.nsg13_hv_nmos[vth]
save @n.xn5.nsg13_hv_nmos[ids] @n.xn5.nsg13_hv_nmos[gm] @n.xn5.nsg13_hv_nmos[gds] @n.xn5.nsg13_hv_nmos[cgg] @n.xn5.nsg13_hv_nmos[vdss] @n.xn5.nsg13_hv_nmos[vth]
save @n.xn6.nsg13_hv_nmos[ids] @n.xn6.nsg13_hv_nmos[gm] @n.xn6.nsg13_hv_nmos[gds] @n.xn6.nsg13_hv_nmos[cgg] @n.xn6.nsg13_hv_nmos[vdss] @n.xn6.nsg13_hv_nmos[vth]
save @n.xp1.nsg13_hv_pmos[ids] @n.xp1.nsg13_hv_pmos[gm] @n.xp1.nsg13_hv_pmos[gds] @n.xp1.nsg13_hv_pmos[cgg] @n.xp1.nsg13_hv_pmos[vdss] @n.xp1.nsg13_hv_pmos[vth]
save @n.xp2.nsg13_hv_pmos[ids] @n.xp2.nsg13_hv_pmos[gm] @n.xp2.nsg13_hv_pmos[gds] @n.xp2.nsg13_hv_pmos[cgg] @n.xp2.nsg13_hv_pmos[vdss] @n.xp2.nsg13_hv_pmos[vth]
save @n.xp3.nsg13_hv_pmos[ids] @n.xp3.nsg13_hv_pmos[gm] @n.xp3.nsg13_hv_pmos[gds] @n.xp3.nsg13_hv_pmos[cgg] @n.xp3.nsg13_hv_pmos[vdss] @n.xp3.nsg13_hv_pmos[vth]
save @n.xp4.nsg13_hv_pmos[ids] @n.xp4.nsg13_hv_pmos[gm] @n.xp4.nsg13_hv_pmos[gds] @n.xp4.nsg13_hv_pmos[cgg] @n.xp4.nsg13_hv_pmos[vdss] @n.xp4.nsg13_hv_pmos[vth]
save @n.xp5.nsg13_hv_pmos[ids] @n.xp5.nsg13_hv_pmos[gm] @n.xp5.nsg13_hv_pmos[gds] @n.xp5.nsg13_hv_pmos[cgg] @n.xp5.nsg13_hv_pmos[vdss] @n.xp5.nsg13_hv_pmos[vth]
save @n.xp6.nsg13_hv_pmos[ids] @n.xp6.nsg13_hv_pmos[gm] @n.xp6.nsg13_hv_pmos[gds] @n.xp6.nsg13_hv_pmos[cgg] @n.xp6.nsg13_hv_pmos[vdss] @n.xp6.nsg13_hv_pmos[vth]
* VGS sweep
dc Vgn 0 2.0 0.01
wrdata gmid_nmos.txt @n.xn1.nsg13_hv_nmos[ids] @n.xn1.nsg13_hv_nmos[gm] @n.xn1.nsg13_hv_nmos[gds] @n.xn1.nsg13_hv_nmos[cgg] @n.xn1.nsg13_hv_nmos[vdss] @n.xn1.nsg13_hv_nmos[vth] @n.xn2.nsg13_hv_nmos[ids] @n.xn2.nsg13_hv_nmos[gm] @n.xn2.nsg13_hv_nmos[gds] @n.xn2.nsg13_hv_nmos[cgg] @n.xn2.nsg13_hv_nmos[vdss] @n.xn2.nsg13_hv_nmos[vth] @n.xn3.nsg13_hv_nmos[ids] @n.xn3.nsg13_hv_nmos[gm] @n.xn3.nsg13_hv_nmos[gds] @n.xn3.nsg13_hv_nmos[cgg] @n.xn3.nsg13_hv_nmos[vdss] @n.xn3.nsg13_hv_nmos[vth] @n.xn4.nsg13_hv_nmos[ids] @n.xn4.nsg13_hv_nmos[gm] @n.xn4.nsg13_hv_nmos[gds] @n.xn4.nsg13_hv_nmos[cgg] @n.xn4.nsg13_hv_nmos[vdss] @n.xn4.nsg13_hv_nmos[vth] @n.xn5.nsg13_hv_nmos[ids] @n.xn5.nsg13_hv_nmos[gm] @n.xn5.nsg13_hv_nmos[gds] @n.xn5.nsg13_hv_nmos[cgg] @n.xn5.nsg13_hv_nmos[vdss] @n.xn5.nsg13_hv_nmos[vth] @n.xn6.nsg13_hv_nmos[ids] @n.xn6.nsg13_hv_nmos[gm] @n.xn6.nsg13_hv_nmos[gds] @n.xn6.nsg13_hv_nmos[cgg] @n.xn6.nsg13_hv_nmos[vdss] @n.xn6.nsg13_hv_nmos[vth]
alter Vgn dc=0
dc Vgp 3.3 1.3 -0.01
wrdata gmid_pmos.txt @n.xp1.nsg13_hv_pmos[ids] @n.xp1.nsg13_hv_pmos[gm] @n.xp1.nsg13_hv_pmos[gds] @n.xp1.nsg13_hv_pmos[cgg] @n.xp1.nsg13_hv_pmos[vdss] @n.xp1.nsg13_hv_pmos[vth] @n.xp2.nsg13_hv_pmos[ids] @n.xp2.nsg13_hv_pmos[gm] @n.xp2.nsg13_hv_pmos[gds] @n.xp2.nsg13_hv_pmos[cgg] @n.xp2.nsg13_hv_pmos[vdss] @n.xp2.nsg13_hv_pmos[vth] @n.xp3.nsg13_hv_pmos[ids] @n.xp3.nsg13_hv_pmos[gm] @n.xp3.nsg13_hv_pmos[gds] @n.xp3.nsg13_hv_pmos[cgg] @n.xp3.nsg13_hv_pmos[vdss] @n.xp3.nsg13_hv_pmos[vth] @n.xp4.nsg13_hv_pmos[ids] @n.xp4.nsg13_hv_pmos[gm] @n.xp4.nsg13_hv_pmos[gds] @n.xp4.nsg13_hv_pmos[cgg] @n.xp4.nsg13_hv_pmos[vdss] @n.xp4.nsg13_hv_pmos[vth] @n.xp5.nsg13_hv_pmos[ids] @n.xp5.nsg13_hv_pmos[gm] @n.xp5.nsg13_hv_pmos[gds] @n.xp5.nsg13_hv_pmos[cgg] @n.xp5.nsg13_hv_pmos[vdss] @n.xp5.nsg13_hv_pmos[vth] @n.xp6.nsg13_hv_pmos[ids] @n.xp6.nsg13_hv_pmos[gm] @n.xp6.nsg13_hv_pmos[gds] @n.xp6.nsg13_hv_pmos[cgg] @n.xp6.nsg13_hv_pmos[vdss] @n.xp6.nsg13_hv_pmos[vth]
.endc
.end
