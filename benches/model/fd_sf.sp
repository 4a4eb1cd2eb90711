fd_sf: the source follower's transfer and the DCG device's overdrive over fd, and the OTA's output range
* fd is driven through 1 kOhm for the sweeps and held through 1 TOhm for the AC point, where an AC
* current into it gives its capacitance with the transfer gate off.
.include circuit.spice

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREF vref 0 2.5
RREF vref vrst 50
IBIAS vdda ibias 5u
Von on 0 {vddd}
Voff off 0 0
* photodiode at its empty level, transfer gate off
Vpd pd 0 1.28
* mode at the VDDD level, 1 = HCG; the deck alters it to 0 for LCG
Vdcg dcg_in 0 {vddd}

* row selected, reset open, amplifier reset with both hold gates on
XCOL vdda vddd 0 vrst ibias pd on on dcg_in off on on on outr outs column
Cnr outr 0 1p
Cns outs 0 1p

Vfd fdset 0 2.5
Rfd xcol.xcore.fd fdset 1k
Iqfd 0 xcol.xcore.fd DC 0 AC 1

* the pixel's DCG device on the swept level, its gate on the DCG row line
XREPDCG fdset xcol.dcg fdset vdda sg13_hv_pmos w=0.3u l=6.4u ng=1

* an OTA with its own bias, both inputs near VCM, its output pulled to the swept target by a slow
* loop. The target runs past both rails, so the output meets its limits inside the sweep.
IREP vdda repibias 5u
XREPBIAS vdda 0 repibias repvbnl repvbn repvbnc repvbp repvbpc repvcm bias
XREPOTA vdda 0 repvcm repinn repout repvbp repvbn repvbnc repvbpc ota
VREPTARGET reptarget 0 1
BREPLOOP repinn 0 V = 'v(repvcm) + 0.01*(v(repout) - v(reptarget))'

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xcol.xcore.fd) v(xcol.col) v(xcol.dcg) v(vdda) @n.xrepdcg.nsg13_hv_pmos[vth]
dc vfd 1.2 2.8 0.02
wrdata fd_sf_hcg.txt v(xcol.xcore.fd) v(xcol.col) v(xcol.dcg) v(vdda) @n.xrepdcg.nsg13_hv_pmos[vth]
alter rfd 1e12
op
ac dec 1 10k 100k
let fd_im = imag(v(xcol.xcore.fd))
wrdata fd_ac_hcg.txt fd_im

alter rfd 1k
alter vdcg dc = 0
dc vfd 1.2 2.8 0.02
wrdata fd_sf_lcg.txt v(xcol.xcore.fd) v(xcol.col) v(xcol.dcg) v(vdda) @n.xrepdcg.nsg13_hv_pmos[vth]
alter rfd 1e12
op
ac dec 1 10k 100k
let fd_im = imag(v(xcol.xcore.fd))
wrdata fd_ac_lcg.txt fd_im

save v(repout) v(repvcm)
+ @n.xrepota.xmtail.nsg13_hv_pmos[vds] @n.xrepota.xmtail.nsg13_hv_pmos[vdss]
+ @n.xrepota.xminp.nsg13_hv_pmos[vds] @n.xrepota.xminp.nsg13_hv_pmos[vdss]
+ @n.xrepota.xminn.nsg13_hv_pmos[vds] @n.xrepota.xminn.nsg13_hv_pmos[vdss]
+ @n.xrepota.xmsinkd.nsg13_hv_nmos[vds] @n.xrepota.xmsinkd.nsg13_hv_nmos[vdss]
+ @n.xrepota.xmsinko.nsg13_hv_nmos[vds] @n.xrepota.xmsinko.nsg13_hv_nmos[vdss]
+ @n.xrepota.xmcasnd.nsg13_hv_nmos[vds] @n.xrepota.xmcasnd.nsg13_hv_nmos[vdss]
+ @n.xrepota.xmcasno.nsg13_hv_nmos[vds] @n.xrepota.xmcasno.nsg13_hv_nmos[vdss]
+ @n.xrepota.xmcaspd.nsg13_hv_pmos[vds] @n.xrepota.xmcaspd.nsg13_hv_pmos[vdss]
+ @n.xrepota.xmcaspo.nsg13_hv_pmos[vds] @n.xrepota.xmcaspo.nsg13_hv_pmos[vdss]
+ @n.xrepota.xmloadd.nsg13_hv_pmos[vds] @n.xrepota.xmloadd.nsg13_hv_pmos[vdss]
+ @n.xrepota.xmloado.nsg13_hv_pmos[vds] @n.xrepota.xmloado.nsg13_hv_pmos[vdss]
dc vreptarget -0.4 4.4 0.02
wrdata ota_range.txt v(repout) v(repvcm)
+ @n.xrepota.xmtail.nsg13_hv_pmos[vds] @n.xrepota.xmtail.nsg13_hv_pmos[vdss]
+ @n.xrepota.xminp.nsg13_hv_pmos[vds] @n.xrepota.xminp.nsg13_hv_pmos[vdss]
+ @n.xrepota.xminn.nsg13_hv_pmos[vds] @n.xrepota.xminn.nsg13_hv_pmos[vdss]
+ @n.xrepota.xmsinkd.nsg13_hv_nmos[vds] @n.xrepota.xmsinkd.nsg13_hv_nmos[vdss]
+ @n.xrepota.xmsinko.nsg13_hv_nmos[vds] @n.xrepota.xmsinko.nsg13_hv_nmos[vdss]
+ @n.xrepota.xmcasnd.nsg13_hv_nmos[vds] @n.xrepota.xmcasnd.nsg13_hv_nmos[vdss]
+ @n.xrepota.xmcasno.nsg13_hv_nmos[vds] @n.xrepota.xmcasno.nsg13_hv_nmos[vdss]
+ @n.xrepota.xmcaspd.nsg13_hv_pmos[vds] @n.xrepota.xmcaspd.nsg13_hv_pmos[vdss]
+ @n.xrepota.xmcaspo.nsg13_hv_pmos[vds] @n.xrepota.xmcaspo.nsg13_hv_pmos[vdss]
+ @n.xrepota.xmloadd.nsg13_hv_pmos[vds] @n.xrepota.xmloadd.nsg13_hv_pmos[vdss]
+ @n.xrepota.xmloado.nsg13_hv_pmos[vds] @n.xrepota.xmloado.nsg13_hv_pmos[vdss]
.endc
.end
