powerup: the column's supplies ramped in both orders, VRST rule kept and broken
.include $ROOT/cells/column.spice
.include $ROOT/benches/lib/pd_model.spice
.option method=gear reltol=1e-4 trtol=20 rshunt=1e12 abstol=1e-10 vntol=1e-5 gmin=1e-12 klu
.param vrst=2.5
* three ramps of 2 us, one after the other
.param t_ramp=2u
.param slot1=0.1u slot2=2.3u slot3=4.5u

* ---- kept: VDDA 0.1-2.1 us, VDDD 2.3-4.3 us, VRST 4.5-6.5 us ----
* supplies through 1 Ohm of regulator output and bond wire; VRST through 50 Ohm as in every bench
VDDA_KEPT kept_vdda_src 0 PWL(0 0 {slot1} 0 {slot1 + t_ramp} {vdd})
RDDA_KEPT kept_vdda_src kept_vdda 1
VDDD_KEPT kept_vddd_src 0 PWL(0 0 {slot2} 0 {slot2 + t_ramp} {vddd})
RDDD_KEPT kept_vddd_src kept_vddd 1
VREF_KEPT kept_vref 0 PWL(0 0 {slot3} 0 {slot3 + t_ramp} {vrst})
RREF_KEPT kept_vref kept_vrst 50
* the bench's 5 uA comes up with VDDA
IBIAS_KEPT kept_vdda kept_ibias PWL(0 0 {slot1} 0 {slot1 + t_ramp} 5u)

* phases held idle through 1 kOhm: RST_N_IN follows VDDD, the others low
VRSTN_KEPT kept_rst_n_src 0 PWL(0 0 {slot2} 0 {slot2 + t_ramp} {vddd})
RRSTN_KEPT kept_rst_n_src kept_rst_n_in 1k
RRS_KEPT kept_rs_in 0 1k
RDCG_KEPT kept_dcg_in 0 1k
RTX_KEPT kept_tx_in 0 1k
RAZ_KEPT kept_az_in 0 1k
RSHR_KEPT kept_shr_in 0 1k
RSHS_KEPT kept_shs_in 0 1k

XKEPT kept_vdda kept_vddd 0 kept_vrst kept_ibias kept_pd kept_rs_in kept_rst_n_in kept_dcg_in
+ kept_tx_in kept_az_in kept_shr_in kept_shs_in kept_outr kept_outs column
XPD_KEPT kept_pd 0 kept_qin pd_model
IDARK_KEPT 0 kept_qin 0
CNEXTR_KEPT kept_outr 0 1p
CNEXTS_KEPT kept_outs 0 1p
* The reset device's p+ at VRST sits in the VDDA n-well. This replica of it, gate and drain on VRST
* so that its channel stays off, carries the same junction between the column's own pins.
XJUNC_KEPT kept_vrst kept_vrst kept_vrst kept_vdda sg13_hv_pmos w=0.3u l=0.4u ng=1

* ---- broken: VRST 0.1-2.1 us, VDDD 2.3-4.3 us, VDDA 4.5-6.5 us ----
VDDA_BROKEN broken_vdda_src 0 PWL(0 0 {slot3} 0 {slot3 + t_ramp} {vdd})
RDDA_BROKEN broken_vdda_src broken_vdda 1
VDDD_BROKEN broken_vddd_src 0 PWL(0 0 {slot2} 0 {slot2 + t_ramp} {vddd})
RDDD_BROKEN broken_vddd_src broken_vddd 1
VREF_BROKEN broken_vref 0 PWL(0 0 {slot1} 0 {slot1 + t_ramp} {vrst})
RREF_BROKEN broken_vref broken_vrst 50
IBIAS_BROKEN broken_vdda broken_ibias PWL(0 0 {slot3} 0 {slot3 + t_ramp} 5u)

VRSTN_BROKEN broken_rst_n_src 0 PWL(0 0 {slot2} 0 {slot2 + t_ramp} {vddd})
RRSTN_BROKEN broken_rst_n_src broken_rst_n_in 1k
RRS_BROKEN broken_rs_in 0 1k
RDCG_BROKEN broken_dcg_in 0 1k
RTX_BROKEN broken_tx_in 0 1k
RAZ_BROKEN broken_az_in 0 1k
RSHR_BROKEN broken_shr_in 0 1k
RSHS_BROKEN broken_shs_in 0 1k

XBROKEN broken_vdda broken_vddd 0 broken_vrst broken_ibias broken_pd broken_rs_in broken_rst_n_in
+ broken_dcg_in broken_tx_in broken_az_in broken_shr_in broken_shs_in broken_outr broken_outs column
XPD_BROKEN broken_pd 0 broken_qin pd_model
IDARK_BROKEN 0 broken_qin 0
CNEXTR_BROKEN broken_outr 0 1p
CNEXTS_BROKEN broken_outs 0 1p
XJUNC_BROKEN broken_vrst broken_vrst broken_vrst broken_vdda sg13_hv_pmos w=0.3u l=0.4u ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save kept_vdda kept_vddd kept_vrst xkept.rs xkept.rst_n xkept.dcg xkept.tx xkept.az xkept.az_n xkept.shr xkept.shr_n xkept.shs xkept.shs_n xkept.vcm @n.xjunc_kept.nsg13_hv_pmos[ijs]
save broken_vdda broken_vddd broken_vrst xbroken.rs xbroken.rst_n xbroken.dcg xbroken.tx xbroken.az xbroken.az_n xbroken.shr xbroken.shr_n xbroken.shs xbroken.shs_n xbroken.vcm @n.xjunc_broken.nsg13_hv_pmos[ijs]
* 40 us: the bias block's VCM loop starts about 10 us after VDDA is up
tran 5n 40u 0 25n
wrdata powerup_wave.txt v(kept_vdda) v(kept_vddd) v(kept_vrst) v(xkept.rs) v(xkept.rst_n) v(xkept.dcg) v(xkept.tx) v(xkept.az) v(xkept.az_n) v(xkept.shr) v(xkept.shr_n) v(xkept.shs) v(xkept.shs_n) v(xkept.vcm) @n.xjunc_kept.nsg13_hv_pmos[ijs] v(broken_vdda) v(broken_vddd) v(broken_vrst) v(xbroken.rs) v(xbroken.rst_n) v(xbroken.dcg) v(xbroken.tx) v(xbroken.az) v(xbroken.az_n) v(xbroken.shr) v(xbroken.shr_n) v(xbroken.shs) v(xbroken.shs_n) v(xbroken.vcm) @n.xjunc_broken.nsg13_hv_pmos[ijs]
.endc
.end
