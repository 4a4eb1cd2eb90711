noise: the column's output noise in its amplify phase, in each mode
* As the noise bench: copy t runs the reset phase as a short transient; copy n, the amplify phase
* with SHS closed, holds fd at the transient's reset level, vg at vo and vp at VCM through noiseless
* 1e12 Ohm anchors. The charge gain comes from an AC current into fd at the same operating point.
.include circuit.spice

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREF vref 0 2.5
RREF vref vrst 50
Von on 0 {vddd}
Voff off 0 0
* photodiode held at its empty level, TX off
Vpd pd 0 1.28
* mode at the VDDD level, 1 = HCG; the deck alters both to 0 for LCG
Vdcgt dcgt 0 {vddd}
Vdcgn dcgn 0 {vddd}

* copy t: the reset phase
Vrstnt rstnt 0 pwl(0 0 1u 0 1.001u {vddd})
Ibiast vdda ibiast 5u
XCOLT vdda vddd 0 vrst ibiast pd on rstnt dcgt off on off off outrt outst column
Cnrt outrt 0 1p
Cnst outst 0 1p
Rhrt outrt xcolt.vcm 1G
Rhst outst xcolt.vcm 1G

* copy n: the amplify phase, SHS closed
Ibiasn vdda ibiasn 5u
XCOLN vdda vddd 0 vrst ibiasn pd on on dcgn off off off on outrn outsn column
Cnrn outrn 0 1p
Cnsn outsn 0 1p
Rhrn outrn xcoln.vcm 1G
Vfdref fdref 0 2.5
Rafd xcoln.xcore.fd fdref 1e12 noisy=0
Ravg xcoln.xcore.vg xcoln.xcore.vo 1e12 noisy=0
Ravp xcoln.xcore.vp xcoln.vcm 1e12 noisy=0
Iqfd 0 xcoln.xcore.fd DC 0 AC 1

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
let fail = 0
* HCG, then LCG: each pass ends by setting DCG to 0
foreach mode hcg lcg
  * reset-phase level of fd, 0.9 us after rst_n rises
  tran 1n 1.9u 0 2n
  let m_fd = -1
  meas tran m_fd find v(xcolt.xcore.fd) at=1.9u
  if m_fd < 0
    let fail = 1
  end
  wrdata noise_tran_{$mode}.txt v(xcolt.xcore.fd)
  set fd_tran = $&m_fd
  * the junctions' leakage through the anchor moves fd: move its reference by the difference, twice
  alter vfdref dc = $fd_tran
  op
  let fdref_v = $fd_tran + ($fd_tran - v(xcoln.xcore.fd))
  set fd_ref = $&fdref_v
  alter vfdref dc = $&fdref_v
  op
  let fdref_v = $fd_ref + ($fd_tran - v(xcoln.xcore.fd))
  alter vfdref dc = $&fdref_v
  op
  let fd_op_v = v(xcoln.xcore.fd)
  print fd_op_v > noise_op_{$mode}.txt
  ac dec 20 1e3 1e6
  let gain_mag = mag(v(outsn))
  wrdata noise_gain_{$mode}.txt gain_mag
  noise v(outsn) Iqfd dec 40 1 1e9
  setplot previous
  let psd = onoise_spectrum^2
  wrdata noise_psd_{$mode}.txt psd
  alter vdcgt dc = 0
  alter vdcgn dc = 0
end
if fail = 1
  echo "noise: the reset-phase transient gave no fd level"
  quit 1
end
.endc
.end
