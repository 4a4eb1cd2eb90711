dcg_switch: the pixel with DCG switched while fd holds its charge
* DCG low over 5 ke- in HCG at 5 us, high after an LCG reset at 9 us
.include $ROOT/benches/lib/pd_model.spice
.param vrst = 2.5
.param q_e = 1.602176634e-19
.param i5k = '5000*q_e/490n'

* supplies and bias
Vdda vdda 0 {vdd}
Vrst vrst 0 {vrst}
Vrs rs 0 {vdd}
Ibias vdda vbn_load 5u
XMREF vbn_load vbn_load 0 0 sg13_hv_nmos w=5.0u l=4.0u ng=1

* flush, HCG reset, LCG reset
Vrstn rst_n 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.0u {vdd} 1.005u 0 2.0u 0 2.005u {vdd}
+ 7.0u {vdd} 7.005u 0 8.0u 0 8.005u {vdd})
Vtx tx 0 pwl(0 0 0.1u 0 0.105u {vrst} 0.4u {vrst} 0.405u 0 3.0u 0 3.005u {vrst} 4.0u {vrst} 4.005u 0)
Vdcg dcg 0 pwl(0 {vdd} 5.0u {vdd} 5.005u 0 9.0u 0 9.005u {vdd})
Iq 0 qin pwl(0 0 1.2u 0 1.21u {i5k} 1.69u {i5k} 1.7u 0)

* pixel and load
Xpd pd 0 qin 0 pd_model
Xpix vdda 0 vrst pd tx rst_n dcg rs col fd pixel
Xload col vbn_load 0 col_load
Ccol col 0 3p

.option method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(fd) v(dcg) v(vdda) @n.xpix.xmdcg.nsg13_hv_pmos[vth]
tran 1n 10.5u 0 5n
wrdata dcg_switch_wave.txt v(fd) v(dcg) v(vdda) @n.xpix.xmdcg.nsg13_hv_pmos[vth]
.endc
.end
