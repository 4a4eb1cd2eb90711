noise_parts: contributions to the read noise, the column's blocks one by one
* The noise bench with the pixel, load, bias and amplifier as separate blocks, so that each
* device keeps its name and the groups below can be summed.
.param vrst = 2.5
.param q_e = 1.602176634e-19
.param v_pd = 1.28

Vdda vdda 0 {vdd}
Vrst vrst 0 {vrst}
Von on 0 {vdd}
Voff off 0 0
Vpd pd 0 {v_pd}
* HCG first, then LCG
Vdcgt dcgt 0 {vdd}
Vdcgn dcgn 0 {vdd}

* copy t, reset phase
Vrstnt rstnt 0 pwl(0 0 1u 0 1.005u {vdd})
Ibiast vdda ibiast 5u
Xpixt vdda 0 vrst pd off rstnt dcgt on colt fdt pixel
Cncolt colt 0 2p
Xloadt colt vbnlt 0 col_load
Xbiast vdda 0 ibiast vbnlt vbnt vbnct vbpt vbpct vcmt bias
Xampt vdda 0 colt outrt outst vcmt vbpt vbnt vbnct vbpct on off off on off on vot vot vgt vpt cds_amp
Cnrt outrt 0 1p
Cnst outst 0 1p
Rhrt outrt vcmt 1G
Rhst outst vcmt 1G

* copy n, amplify phase
Ibiasn vdda ibiasn 5u
Xpixn vdda 0 vrst pd off on dcgn on coln fdn pixel
Cncoln coln 0 2p
Xloadn coln vbnln 0 col_load
Xbiasn vdda 0 ibiasn vbnln vbnn vbncn vbpn vbpcn vcmn bias
Xampn vdda 0 coln outrn outsn vcmn vbpn vbnn vbncn vbpcn off on off on on off von von vgn vpn cds_amp
Cnrn outrn 0 1p
Cnsn outsn 0 1p
* held OUTR level
Rhrn outrn vcmn 1G
* noiseless anchors
Vfdref fdref 0 {vrst}
Rafd fdn fdref 1e12 noisy=0
Ravg vgn von 1e12 noisy=0
Ravp vpn vcmn 1e12 noisy=0
* charge input
Iqfd 0 fdn DC 0 AC 1

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
let fail = 0
* reset-phase levels at c19
tran 1n 1.9u 0 2n
let m_fdt = -1
let m_colt = -1
let m_vot = -1
let m_vcmt = -1
meas tran m_fdt find v(fdt) at=1.9u
meas tran m_colt find v(colt) at=1.9u
meas tran m_vot find v(vot) at=1.9u
meas tran m_vcmt find v(vcmt) at=1.9u
if m_fdt < 0
  let fail = 1
end
if m_colt < 0
  let fail = 1
end
wrdata noise_tran_hcg.txt v(fdt) v(colt) v(vot) v(vcmt)
* HCG amplify phase
set fd_tran = $&m_fdt
alter vfdref dc = $fd_tran
op
* The junctions' leakage through the fd anchor moves fd off its reset level (most at 85 C), so the
* anchor's reference moves by the difference, twice.
let fdref_v = $fd_tran + ($fd_tran - v(fdn))
set fd_ref = $&fdref_v
alter vfdref dc = $&fdref_v
op
let fdref_v = $fd_ref + ($fd_tran - v(fdn))
set fd_ref = $&fdref_v
alter vfdref dc = $&fdref_v
op
let fd_op_v = v(fdn)
let col_op_v = v(coln)
let vo_op_v = v(von)
let vcm_op_v = v(vcmn)
print fd_op_v col_op_v vo_op_v vcm_op_v > noise_op_hcg.txt
ac dec 20 1e3 1e6
let gain_mag = mag(v(outsn))
wrdata noise_gain_hcg.txt gain_mag
* per-device spectra too
noise v(outsn) Iqfd dec 40 1 1e9 1
setplot previous
* groups at OUTS, V^2/Hz
let g_ota = onoise_n.xampn.xota.xmtail.nsg13_hv_pmos^2 + onoise_n.xampn.xota.xminp.nsg13_hv_pmos^2 + onoise_n.xampn.xota.xminn.nsg13_hv_pmos^2 + onoise_n.xampn.xota.xmsinkd.nsg13_hv_nmos^2 + onoise_n.xampn.xota.xmsinko.nsg13_hv_nmos^2 + onoise_n.xampn.xota.xmcasnd.nsg13_hv_nmos^2 + onoise_n.xampn.xota.xmcasno.nsg13_hv_nmos^2 + onoise_n.xampn.xota.xmcaspd.nsg13_hv_pmos^2 + onoise_n.xampn.xota.xmcaspo.nsg13_hv_pmos^2 + onoise_n.xampn.xota.xmloadd.nsg13_hv_pmos^2 + onoise_n.xampn.xota.xmloado.nsg13_hv_pmos^2
let g_vcm = onoise_n.xbiasn.xrcm.nr1^2 + onoise_n.xbiasn.xrbe.nr1^2 + onoise_n.xbiasn.xr1.nr1^2 + onoise_n.xbiasn.xmpcm1.nsg13_hv_pmos^2 + onoise_n.xbiasn.xmpcm2.nsg13_hv_pmos^2 + onoise_n.xbiasn.xmpa.nsg13_hv_pmos^2 + onoise_n.xbiasn.xmpb.nsg13_hv_pmos^2 + onoise_n.xbiasn.xmina.nsg13_hv_pmos^2 + onoise_n.xbiasn.xminb.nsg13_hv_pmos^2 + onoise_n.xbiasn.xmma.nsg13_hv_nmos^2 + onoise_n.xbiasn.xmmb.nsg13_hv_nmos^2 + onoise_n.xampn.xmazp.nsg13_hv_nmos^2
let g_pixel = onoise_n.xpixn.xmtx.nsg13_hv_nmos^2 + onoise_n.xpixn.xmrst.nsg13_hv_pmos^2 + onoise_n.xpixn.xmdcg.nsg13_hv_pmos^2 + onoise_n.xpixn.xmsf.nsg13_hv_nmos^2 + onoise_n.xpixn.xmrs.nsg13_hv_nmos^2
let g_load = onoise_n.xloadn.xmload.nsg13_hv_nmos^2 + onoise_n.xbiasn.xmref.nsg13_hv_nmos^2 + onoise_n.xbiasn.xrload.nr1^2
let g_switch = onoise_n.xampn.xmaz.nsg13_hv_nmos^2 + onoise_n.xampn.xmshsn.nsg13_hv_nmos^2 + onoise_n.xampn.xmshsp.nsg13_hv_pmos^2 + onoise_n.xampn.xmshrn.nsg13_hv_nmos^2 + onoise_n.xampn.xmshrp.nsg13_hv_pmos^2
let g_total = onoise_spectrum^2
wrdata noise_groups_hcg.txt g_total g_ota g_vcm g_pixel g_load g_switch
* With the anchors ten times larger the operating point failed at ss_cold and fell back to a
* transient one with fd at 0.76 V. A 1e16 Ohm shunt on every node, a thousand times weaker than
* the anchors, lets it converge.
option rshunt=1e16

* anchors ten times larger
alter rafd 1e13
alter ravg 1e13
alter ravp 1e13
let fdref_v = $fd_tran + 10*($fd_ref - $fd_tran)
set fd_ref = $&fdref_v
alter vfdref dc = $&fdref_v
op
let fdref_v = $fd_ref + ($fd_tran - v(fdn))
alter vfdref dc = $&fdref_v
op
let fd_anchor_op_v = v(fdn)
let vo_anchor_op_v = v(von)
print fd_anchor_op_v vo_anchor_op_v > noise_op_anchor.txt
noise v(outsn) Iqfd dec 40 1 1e9
setplot previous
wrdata noise_psd_anchor.txt onoise_spectrum

alter rafd 1e12
alter ravg 1e12
alter ravp 1e12
* LCG
alter vdcgt dc = 0
alter vdcgn dc = 0
tran 1n 1.9u 0 2n
let m_fdl = -1
meas tran m_fdl find v(fdt) at=1.9u
if m_fdl < 0
  let fail = 1
end
wrdata noise_tran_lcg.txt v(fdt)
set fd_tran = $&m_fdl
alter vfdref dc = $fd_tran
op
let fdref_v = $fd_tran + ($fd_tran - v(fdn))
set fd_ref = $&fdref_v
alter vfdref dc = $&fdref_v
op
let fdref_v = $fd_ref + ($fd_tran - v(fdn))
alter vfdref dc = $&fdref_v
op
let fd_lcg_op_v = v(fdn)
print fd_lcg_op_v > noise_op_lcg.txt
ac dec 20 1e3 1e6
let gain_mag = mag(v(outsn))
wrdata noise_gain_lcg.txt gain_mag
* per-device spectra too
noise v(outsn) Iqfd dec 40 1 1e9 1
setplot previous
* groups at OUTS, V^2/Hz
let g_ota = onoise_n.xampn.xota.xmtail.nsg13_hv_pmos^2 + onoise_n.xampn.xota.xminp.nsg13_hv_pmos^2 + onoise_n.xampn.xota.xminn.nsg13_hv_pmos^2 + onoise_n.xampn.xota.xmsinkd.nsg13_hv_nmos^2 + onoise_n.xampn.xota.xmsinko.nsg13_hv_nmos^2 + onoise_n.xampn.xota.xmcasnd.nsg13_hv_nmos^2 + onoise_n.xampn.xota.xmcasno.nsg13_hv_nmos^2 + onoise_n.xampn.xota.xmcaspd.nsg13_hv_pmos^2 + onoise_n.xampn.xota.xmcaspo.nsg13_hv_pmos^2 + onoise_n.xampn.xota.xmloadd.nsg13_hv_pmos^2 + onoise_n.xampn.xota.xmloado.nsg13_hv_pmos^2
let g_vcm = onoise_n.xbiasn.xrcm.nr1^2 + onoise_n.xbiasn.xrbe.nr1^2 + onoise_n.xbiasn.xr1.nr1^2 + onoise_n.xbiasn.xmpcm1.nsg13_hv_pmos^2 + onoise_n.xbiasn.xmpcm2.nsg13_hv_pmos^2 + onoise_n.xbiasn.xmpa.nsg13_hv_pmos^2 + onoise_n.xbiasn.xmpb.nsg13_hv_pmos^2 + onoise_n.xbiasn.xmina.nsg13_hv_pmos^2 + onoise_n.xbiasn.xminb.nsg13_hv_pmos^2 + onoise_n.xbiasn.xmma.nsg13_hv_nmos^2 + onoise_n.xbiasn.xmmb.nsg13_hv_nmos^2 + onoise_n.xampn.xmazp.nsg13_hv_nmos^2
let g_pixel = onoise_n.xpixn.xmtx.nsg13_hv_nmos^2 + onoise_n.xpixn.xmrst.nsg13_hv_pmos^2 + onoise_n.xpixn.xmdcg.nsg13_hv_pmos^2 + onoise_n.xpixn.xmsf.nsg13_hv_nmos^2 + onoise_n.xpixn.xmrs.nsg13_hv_nmos^2
let g_load = onoise_n.xloadn.xmload.nsg13_hv_nmos^2 + onoise_n.xbiasn.xmref.nsg13_hv_nmos^2 + onoise_n.xbiasn.xrload.nr1^2
let g_switch = onoise_n.xampn.xmaz.nsg13_hv_nmos^2 + onoise_n.xampn.xmshsn.nsg13_hv_nmos^2 + onoise_n.xampn.xmshsp.nsg13_hv_pmos^2 + onoise_n.xampn.xmshrn.nsg13_hv_nmos^2 + onoise_n.xampn.xmshrp.nsg13_hv_pmos^2
let g_total = onoise_spectrum^2
wrdata noise_groups_lcg.txt g_total g_ota g_vcm g_pixel g_load g_switch
if fail = 1
  echo "hcg_e_rms = none"
  quit 1
end
.endc
.end
