noise: HCG and LCG read noise of the column in its amplify phase, CDS-weighted
* The amplify phase leaves fd, vg and vp without a DC path. Copy t runs the reset phase as a short
* transient, and copy n holds fd at its reset level, vg at vo and vp at VCM through noiseless 1e12
* Ohm anchors (32 Hz on fd, far below the CDS pass band). Larger anchors leave the operating point
* to the junctions' fA leakage, and the op fails to converge.
.include $ROOT/cells/column.spice
.param q_e = 1.602176634e-19
.param v_pd = 1.28

* supplies and levels
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREF vref 0 2.5
RREF vref vrst 50
Von on 0 {vddd}
Voff off 0 0
* photodiode empty, TX off
Vpd pd 0 {v_pd}
* HCG first, then LCG
Vdcgt dcgt 0 {vddd}
Vdcgn dcgn 0 {vddd}

* copy t, reset phase
Vrstnt rstnt 0 pwl(0 0 1u 0 1.001u {vddd})
Ibiast vdda ibiast 5u
XCOLT vdda vddd 0 vrst ibiast pd on rstnt dcgt off on off off outrt outst column
Cnrt outrt 0 1p
Cnst outst 0 1p
Rhrt outrt xcolt.vcm 1G
Rhst outst xcolt.vcm 1G

* copy n, amplify phase
Ibiasn vdda ibiasn 5u
XCOLN vdda vddd 0 vrst ibiasn pd on on dcgn off off off on outrn outsn column
Cnrn outrn 0 1p
Cnsn outsn 0 1p
* held OUTR level
Rhrn outrn xcoln.vcm 1G
* noiseless anchors
Vfdref fdref 0 2.5
Rafd xcoln.xcore.fd fdref 1e12 noisy=0
Ravg xcoln.xcore.vg xcoln.xcore.vo 1e12 noisy=0
Ravp xcoln.xcore.vp xcoln.vcm 1e12 noisy=0
* charge input
Iqfd 0 xcoln.xcore.fd DC 0 AC 1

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
meas tran m_fdt find v(xcolt.xcore.fd) at=1.9u
meas tran m_colt find v(xcolt.col) at=1.9u
meas tran m_vot find v(xcolt.xcore.vo) at=1.9u
meas tran m_vcmt find v(xcolt.vcm) at=1.9u
if m_fdt < 0
  let fail = 1
end
if m_colt < 0
  let fail = 1
end
wrdata noise_tran_hcg.txt v(xcolt.xcore.fd) v(xcolt.col) v(xcolt.xcore.vo) v(xcolt.vcm)
* HCG amplify phase
set fd_tran = $&m_fdt
alter vfdref dc = $fd_tran
op
* The junctions' leakage through the fd anchor moves fd off its reset level (most at 85 C), so the
* anchor's reference moves by the difference, twice.
let fdref_v = $fd_tran + ($fd_tran - v(xcoln.xcore.fd))
set fd_ref = $&fdref_v
alter vfdref dc = $&fdref_v
op
let fdref_v = $fd_ref + ($fd_tran - v(xcoln.xcore.fd))
set fd_ref = $&fdref_v
alter vfdref dc = $&fdref_v
op
let fd_op_v = v(xcoln.xcore.fd)
let col_op_v = v(xcoln.col)
let vo_op_v = v(xcoln.xcore.vo)
let vcm_op_v = v(xcoln.vcm)
print fd_op_v col_op_v vo_op_v vcm_op_v > noise_op_hcg.txt
ac dec 20 1e3 1e6
let gain_mag = mag(v(outsn))
wrdata noise_gain_hcg.txt gain_mag
noise v(outsn) Iqfd dec 40 1 1e9
setplot previous
let g_total = onoise_spectrum^2
wrdata noise_groups_hcg.txt g_total
* anchors ten times larger
alter rafd 1e13
alter ravg 1e13
alter ravp 1e13
let fdref_v = $fd_tran + 10*($fd_ref - $fd_tran)
set fd_ref = $&fdref_v
alter vfdref dc = $&fdref_v
op
let fdref_v = $fd_ref + ($fd_tran - v(xcoln.xcore.fd))
alter vfdref dc = $&fdref_v
op
let fd_anchor_op_v = v(xcoln.xcore.fd)
let vo_anchor_op_v = v(xcoln.xcore.vo)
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
meas tran m_fdl find v(xcolt.xcore.fd) at=1.9u
if m_fdl < 0
  let fail = 1
end
wrdata noise_tran_lcg.txt v(xcolt.xcore.fd)
set fd_tran = $&m_fdl
alter vfdref dc = $fd_tran
op
let fdref_v = $fd_tran + ($fd_tran - v(xcoln.xcore.fd))
set fd_ref = $&fdref_v
alter vfdref dc = $&fdref_v
op
let fdref_v = $fd_ref + ($fd_tran - v(xcoln.xcore.fd))
alter vfdref dc = $&fdref_v
op
let fd_lcg_op_v = v(xcoln.xcore.fd)
print fd_lcg_op_v > noise_op_lcg.txt
ac dec 20 1e3 1e6
let gain_mag = mag(v(outsn))
wrdata noise_gain_lcg.txt gain_mag
noise v(outsn) Iqfd dec 40 1 1e9
setplot previous
let g_total = onoise_spectrum^2
wrdata noise_groups_lcg.txt g_total
if fail = 1
  echo "hcg_e_rms = none"
  quit 1
end
.endc
.end
