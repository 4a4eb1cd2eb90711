column: the whole column read by its own sequencer in both modes
.include $ROOT/cells/column.spice
.include $ROOT/benches/lib/pd_model.spice
.include $ROOT/benches/lib/seq_cosim.spice
.include $ROOT/benches/lib/column_stimulus.spice
.option method=gear reltol=1e-4
* At ss_cold the operating point fell back to a transient one, which ends before the bias block
* has started (that takes 20-30 us), and VCM rose through the first rows. The nodeset steers the
* operating point to the started bias.
.nodeset v(xcol.xbias.pgate)={vdd - 0.95} v(xcol.xbias.amp)=0.75 v(xcol.xbias.va)=0.7
+ v(xcol.xbias.vb)=0.7 v(xcol.vcm)=0.95
.nodeset v(xrepbias.pgate)={vdd - 0.95} v(xrepbias.amp)=0.75 v(xrepbias.va)=0.7
+ v(xrepbias.vb)=0.7 v(repvcm)=0.95
* The sampled nodes float while their switches are open, so the operating point starts them at VCM.
.ic v(xcol.xcore.vg)=0.95 v(xcol.xcore.vp)=0.95 v(outr)=0.95 v(outs)=0.95

* supplies, reference behind 50 Ohm
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREF vref 0 2.5
RREF vref vrst 50
IBIAS vdda ibias 5u
VCLK clk 0 PULSE(0 {vddd} 50n 1n 1n 49n 100n)
* RESET_N released after the first edge
VRESET reset_src 0 PWL(0 0 120n 0 121n {vddd})
RRESET reset_src reset_n 1k

* sequencer, column, photodiode, next stage
XSEQ vddd 0 clk reset_n mode rs_in rst_n_in dcg_in tx_in az_in shr_in shs_in seq_cosim
XCOL vdda vddd 0 vrst ibias pd rs_in rst_n_in dcg_in tx_in az_in shr_in shs_in outr outs column
XPD pd 0 qin restore pd_model
CNEXT_R outr 0 1p
CNEXT_S outs 0 1p

* The OTA replica's inputs are held at VCM by a slow loop while its output is ramped.

* headroom replicas
VREPFD repfd 0 pwl(0 1.6 {t_end + 1u} 2.8)
XREPDCG repfd 0 repfd vdda sg13_hv_pmos w=0.3u l=6.4u ng=1
IREP vdda repibias 5u
XREPBIAS vdda 0 repibias repvbnl repvbn repvbnc repvbp repvbpc repvcm bias
XREPOTA vdda 0 repvcm repinn repout repvbp repvbn repvbnc repvbpc ota
VREPTARGET reptarget 0 pwl(0 1.2 {t_end + 1u} 3.3)
BREPLOOP repinn 0 V = 'v(repvcm) + 0.01*(v(repout) - v(reptarget))'
CREPOUT repout 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outr) v(outs) v(xcol.col) v(xcol.vcm) v(rs_in) v(xcol.dcg) v(xpd.ne) v(xpd.gathered)
save v(xcol.xcore.fd) v(xcol.xcore.vo) v(repfd) @n.xrepdcg.nsg13_hv_pmos[vth] v(repout) @n.xrepota.xmtail.nsg13_hv_pmos[vds]
save @n.xrepota.xmtail.nsg13_hv_pmos[vdss] @n.xrepota.xminp.nsg13_hv_pmos[vds] @n.xrepota.xminp.nsg13_hv_pmos[vdss] @n.xrepota.xminn.nsg13_hv_pmos[vds] @n.xrepota.xminn.nsg13_hv_pmos[vdss] @n.xrepota.xmsinkd.nsg13_hv_nmos[vds]
save @n.xrepota.xmsinkd.nsg13_hv_nmos[vdss] @n.xrepota.xmsinko.nsg13_hv_nmos[vds] @n.xrepota.xmsinko.nsg13_hv_nmos[vdss] @n.xrepota.xmcasnd.nsg13_hv_nmos[vds] @n.xrepota.xmcasnd.nsg13_hv_nmos[vdss] @n.xrepota.xmcasno.nsg13_hv_nmos[vds]
save @n.xrepota.xmcasno.nsg13_hv_nmos[vdss] @n.xrepota.xmcaspd.nsg13_hv_pmos[vds] @n.xrepota.xmcaspd.nsg13_hv_pmos[vdss] @n.xrepota.xmcaspo.nsg13_hv_pmos[vds] @n.xrepota.xmcaspo.nsg13_hv_pmos[vdss] @n.xrepota.xmloadd.nsg13_hv_pmos[vds]
save @n.xrepota.xmloadd.nsg13_hv_pmos[vdss] @n.xrepota.xmloado.nsg13_hv_pmos[vds] @n.xrepota.xmloado.nsg13_hv_pmos[vdss]
tran 10n 192.9u
wrdata column_wave.txt v(outr) v(outs) v(xcol.col) v(xcol.vcm) v(rs_in) v(xcol.dcg) v(xcol.xcore.fd) v(xcol.xcore.vo) v(xpd.ne) v(xpd.gathered)
wrdata column_replica.txt v(repfd) @n.xrepdcg.nsg13_hv_pmos[vth] v(repout)  @n.xrepota.xmtail.nsg13_hv_pmos[vds] @n.xrepota.xmtail.nsg13_hv_pmos[vdss] @n.xrepota.xminp.nsg13_hv_pmos[vds] @n.xrepota.xminp.nsg13_hv_pmos[vdss] @n.xrepota.xminn.nsg13_hv_pmos[vds] @n.xrepota.xminn.nsg13_hv_pmos[vdss] @n.xrepota.xmsinkd.nsg13_hv_nmos[vds] @n.xrepota.xmsinkd.nsg13_hv_nmos[vdss] @n.xrepota.xmsinko.nsg13_hv_nmos[vds] @n.xrepota.xmsinko.nsg13_hv_nmos[vdss] @n.xrepota.xmcasnd.nsg13_hv_nmos[vds] @n.xrepota.xmcasnd.nsg13_hv_nmos[vdss] @n.xrepota.xmcasno.nsg13_hv_nmos[vds] @n.xrepota.xmcasno.nsg13_hv_nmos[vdss] @n.xrepota.xmcaspd.nsg13_hv_pmos[vds] @n.xrepota.xmcaspd.nsg13_hv_pmos[vdss] @n.xrepota.xmcaspo.nsg13_hv_pmos[vds] @n.xrepota.xmcaspo.nsg13_hv_pmos[vdss] @n.xrepota.xmloadd.nsg13_hv_pmos[vds] @n.xrepota.xmloadd.nsg13_hv_pmos[vdss] @n.xrepota.xmloado.nsg13_hv_pmos[vds] @n.xrepota.xmloado.nsg13_hv_pmos[vdss]
.endc
.end
