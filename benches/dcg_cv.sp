dcg_cv: C-V of the DCG device and the floating-diffusion capacitance in each mode
* C_FD of the whole pixel is read with RS on, so the follower bootstraps its gate as in operation.
.param vrst = 2.5
* device alone, LCG and HCG copies
Vfdl fdl 0 dc 2.5 ac 1
Vfdh fdh 0 dc 2.5 ac 1
Vwell well 0 dc {vdd}
XMDCGL fdl 0 fdl well sg13_hv_pmos w=0.3u l=6.4u ng=1
XMDCGH fdh well fdh well sg13_hv_pmos w=0.3u l=6.4u ng=1
* pixel with its load
Vdda vdda 0 {vdd}
Vrst vrst 0 {vrst}
Vtx tx 0 0
Vrstn rst_n 0 {vdd}
Vdcgp dcgp 0 {vdd}
Vrs rs 0 {vdd}
Vpd pd 0 0.8
Ibias vdda vbn_load 5u
XMREF vbn_load vbn_load 0 0 sg13_hv_nmos w=5.0u l=4.0u ng=1
Xpix vdda 0 vrst pd tx rst_n dcgp rs col fd pixel
Xload col vbn_load 0 col_load
Ccol col 0 3p
* fd held at 2.5 V, AC current in
Ranchor fd fdref 1e13
Vfdref fdref 0 {vrst}
Iac 0 fd dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* Each analysis starts from no plot, so one that fails leaves no vector behind to be written.

* device C-V, fd 1.9-2.7 V
foreach dv 19 21 23 25 27
  let vf = $dv/10
  set vfs = "$&vf"
  alter vfdl dc=$vfs
  alter vfdh dc=$vfs
  destroy all
  ac lin 1 1meg 1meg
  let fd_bias = $vfs
  let il_im = imag(i(vfdl))
  let ih_im = imag(i(vfdh))
  wrdata dcg_cv_device.txt fd_bias il_im ih_im
  set appendwrite
  unset wr_vecnames
end
unset appendwrite
set wr_vecnames
* pixel C_FD, HCG then LCG
foreach hcg 1 0
  if $hcg = 0
    alter vdcgp dc=0
  end
  destroy all
  op
  ac lin 1 1k 1k
* operating point from op1
  let dcg_dc = op1.v(dcgp)
  let vdda_dc = op1.v(vdda)
  let fd_dc = op1.v(fd)
  let fd_re = real(v(fd))
  let fd_im = imag(v(fd))
  let col_re = real(v(col))
  let col_im = imag(v(col))
  wrdata dcg_cv_pixel.txt dcg_dc vdda_dc fd_dc fd_re fd_im col_re col_im
  set appendwrite
  unset wr_vecnames
end
.endc
.end
