powerup: the column's supplies ramped in both orders, VRST rule kept and broken
.include $ROOT/cells/column.spice
.include $ROOT/benches/lib/pd_model.spice
.include $ROOT/build/seq/powdcg_seq_cells.spice
.option method=gear reltol=1e-4 trtol=20 rshunt=1e12 abstol=1e-10 vntol=1e-5 gmin=1e-12 klu
.param vrst=2.5
* three 2 us ramp slots
.param t_ramp=2u
.param slot1=0.1u slot2=2.3u slot3=4.5u

* shared sequencer, VDDD in slot 2
VDDD_SEQ seq_vddd_src 0 PWL(0 0 {slot2} 0 {slot2 + t_ramp} {vddd})
RDDD_SEQ seq_vddd_src seq_vddd 1
* The sequencer's flip-flops resolve all at once as VDDD passes about 0.5 V, and at trtol 20 the
* step runs into that edge and stops with 'timestep too small' (ss_cold). This source, on its own
* load, puts a breakpoint every 5 ns while VDDD crosses 0.3-0.9 V.
VRAMP_BKPT ramp_bkpt 0 PULSE(0 1 {slot2 + 0.45u} 5n 5n 5n 20n 55)
RRAMP_BKPT ramp_bkpt 0 1meg
* RESET_N released at 40 us
VRESET reset_src 0 PWL(0 0 40u 0 40.001u {vddd})
RRESET reset_src reset_n 1k
VMODE mode_src 0 PWL(0 0 {slot2} 0 {slot2 + t_ramp} {vddd})
RMODE mode_src mode 1k

* row clock, as in the power bench
VCLK clk_src 0 PULSE(0 {vddd} 39.05u 0.1n 0.1n 49.9n 100n)
XCLKBUF clk clk_src seq_vddd 0 sg13g2_buf_1
VCLK_BKPT clk_bkpt 0 PULSE(0 {vddd} 39.0501u 0.1n 0.1n 49.8n 100n)
RCLK_BKPT clk_bkpt 0 1meg
XSEQ seq_vddd 0 clk reset_n mode rs_in rst_n_in dcg_in tx_in az_in shr_in shs_in valid held_mode
+ powdcg_seq_cells

* kept: VDDA, VDDD, then VRST
VDDA_KEPT kept_vdda_src 0 PWL(0 0 {slot1} 0 {slot1 + t_ramp} {vdd})
RDDA_KEPT kept_vdda_src kept_vdda 1
VDDD_KEPT kept_vddd_src 0 PWL(0 0 {slot2} 0 {slot2 + t_ramp} {vddd})
RDDD_KEPT kept_vddd_src kept_vddd 1
VREF_KEPT kept_vref 0 PWL(0 0 {slot3} 0 {slot3 + t_ramp} {vrst})
RREF_KEPT kept_vref kept_vrst 50
* bias with VDDA
IBIAS_KEPT kept_vdda kept_ibias PWL(0 0 {slot1} 0 {slot1 + t_ramp} 5u)

XKEPT kept_vdda kept_vddd 0 kept_vrst kept_ibias kept_pd rs_in rst_n_in dcg_in
+ tx_in az_in shr_in shs_in kept_outr kept_outs column
XPD_KEPT kept_pd 0 kept_qin 0 pd_model
IDARK_KEPT 0 kept_qin 0
CNEXTR_KEPT kept_outr 0 1p
CNEXTS_KEPT kept_outs 0 1p
* The reset device's p+ at VRST sits in the VDDA n-well. This replica of it, gate and drain on VRST
* so that its channel stays off, carries the same junction between the column's own pins.
XJUNC_KEPT kept_vrst kept_vrst kept_vrst kept_vdda sg13_hv_pmos w=0.3u l=0.4u ng=1

* broken: VRST, VDDD, then VDDA
VDDA_BROKEN broken_vdda_src 0 PWL(0 0 {slot3} 0 {slot3 + t_ramp} {vdd})
RDDA_BROKEN broken_vdda_src broken_vdda 1
VDDD_BROKEN broken_vddd_src 0 PWL(0 0 {slot2} 0 {slot2 + t_ramp} {vddd})
RDDD_BROKEN broken_vddd_src broken_vddd 1
VREF_BROKEN broken_vref 0 PWL(0 0 {slot1} 0 {slot1 + t_ramp} {vrst})
RREF_BROKEN broken_vref broken_vrst 50
IBIAS_BROKEN broken_vdda broken_ibias PWL(0 0 {slot3} 0 {slot3 + t_ramp} 5u)

XBROKEN broken_vdda broken_vddd 0 broken_vrst broken_ibias broken_pd rs_in rst_n_in
+ dcg_in tx_in az_in shr_in shs_in broken_outr broken_outs column
XPD_BROKEN broken_pd 0 broken_qin 0 pd_model
IDARK_BROKEN 0 broken_qin 0
CNEXTR_BROKEN broken_outr 0 1p
CNEXTS_BROKEN broken_outs 0 1p
XJUNC_BROKEN broken_vrst broken_vrst broken_vrst broken_vdda sg13_hv_pmos w=0.3u l=0.4u ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save seq_vddd reset_n mode rs_in rst_n_in dcg_in tx_in az_in shr_in shs_in
save kept_vdda kept_vddd kept_vrst xkept.rs xkept.rst_n xkept.dcg xkept.tx xkept.az xkept.az_n xkept.shr xkept.shr_n xkept.shs xkept.shs_n xkept.vcm @n.xjunc_kept.nsg13_hv_pmos[ijs]
save broken_vdda broken_vddd broken_vrst xbroken.rs xbroken.rst_n xbroken.dcg xbroken.tx xbroken.az xbroken.az_n xbroken.shr xbroken.shr_n xbroken.shs xbroken.shs_n xbroken.vcm @n.xjunc_broken.nsg13_hv_pmos[ijs]
* first row from 40.25 us
tran 5n 48.4u 0 25n
wrdata powerup_wave.txt v(seq_vddd) v(reset_n) v(mode) v(rs_in) v(rst_n_in) v(dcg_in) v(tx_in) v(az_in) v(shr_in) v(shs_in) v(kept_vdda) v(kept_vddd) v(kept_vrst) v(xkept.rs) v(xkept.rst_n) v(xkept.dcg) v(xkept.tx) v(xkept.az) v(xkept.az_n) v(xkept.shr) v(xkept.shr_n) v(xkept.shs) v(xkept.shs_n) v(xkept.vcm) @n.xjunc_kept.nsg13_hv_pmos[ijs] v(broken_vdda) v(broken_vddd) v(broken_vrst) v(xbroken.rs) v(xbroken.rst_n) v(xbroken.dcg) v(xbroken.tx) v(xbroken.az) v(xbroken.az_n) v(xbroken.shr) v(xbroken.shr_n) v(xbroken.shs) v(xbroken.shs_n) v(xbroken.vcm) @n.xjunc_broken.nsg13_hv_pmos[ijs]
.endc
.end
