dcg_cv: C-V of the DCG device and the floating-diffusion capacitance in each mode (design review R1)
* Part 1, the DCG device alone, as drawn in the pixel (sg13_hv PMOS w=1.0u l=2.4u, source and drain
* on fd, n-well at VDDA): the small-signal capacitance seen at fd, -Im(I)/(2 pi f V) at 1 MHz, with
* fd swept over 1.9-2.7 V (the LCG range; reset at 2.5 V), DCG = 0 (LCG: channel inverted) and
* DCG = VDDA (HCG: channel empty). c_lcg_ff and c_hcg_ff are at the reset level, 2.5 V.
* Part 2, the whole pixel: C_FD in each mode from an AC current into fd at 1 kHz (RS on, the source
* follower loaded by the column load, so its gate capacitance is bootstrapped as in operation),
* fd held at 2.5 V for the operating point by 10 Tohm; the source-follower gain from fd to COL; and
* the ratio C_FD(LCG)/C_FD(HCG), which the cg bench measures as a gain ratio.
* Budget (architecture, pixel): C_FD(HCG) <= 5.2 fF with wiring, ratio centred near 3.9.
.param vrst = 2.5
* part 1: the device alone (keep its size equal to XMDCG in cells/pixel.spice)
* one copy with its gate at 0 (LCG), one at VDDA (HCG); each on its own fd source
Vfdl fdl 0 dc 2.5 ac 1
Vfdh fdh 0 dc 2.5 ac 1
Vwell well 0 dc {vdd}
XMDCGL fdl 0 fdl well sg13_hv_pmos w=1.0u l=2.4u ng=1
XMDCGH fdh well fdh well sg13_hv_pmos w=1.0u l=2.4u ng=1
* part 2: the pixel with its load; photodiode terminal held at its 0.8 V pin, TX and reset off
Vdda vdda 0 {vdd}
Vrst vrst 0 {vrst}
Vtx tx 0 0
Vrstn rst_n 0 {vdd}
Vdcgp dcgp 0 {vdd}
Vrs rs 0 {vdd}
Vpd pd 0 0.8
Ibias vdda vbn_load 5u
XMREF vbn_load vbn_load 0 0 sg13_hv_nmos w=5.0u l=4.0u ng=1
Xpix vdda 0 vrst pd tx rst_n dcgp rs col pixel
Xload col vbn_load 0 col_load
Ccol col 0 3p
Ranchor xpix.fd fdref 1e13
Vfdref fdref 0 {vrst}
Iac 0 xpix.fd dc 0 ac 1
.control
set num_threads=1
* part 1: sweep fd in each mode at 1 MHz; c_lcg_fd19_ff is the LCG capacitance at fd = 1.9 V, etc.
foreach dv 19 21 23 25 27
  let vf = $dv/10
  alter vfdl dc=$&vf
  alter vfdh dc=$&vf
  ac lin 1 1meg 1meg
  let cl = -imag(i(vfdl))/(2*pi*1e6)*1e15
  let ch = -imag(i(vfdh))/(2*pi*1e6)*1e15
  echo "c_lcg_fd{$dv}_ff = $&cl"
  echo "c_hcg_fd{$dv}_ff = $&ch"
end
* at the reset level
alter vfdl dc=2.5
alter vfdh dc=2.5
ac lin 1 1meg 1meg
let c_lcg_ff = -imag(i(vfdl))/(2*pi*1e6)*1e15
let c_hcg_ff = -imag(i(vfdh))/(2*pi*1e6)*1e15
print c_lcg_ff c_hcg_ff
* part 2: C_FD of the pixel in HCG, then in LCG, and the source-follower gain
op
let fd_op = v(xpix.fd)
print fd_op
ac lin 1 1k 1k
let cfd_hcg_ff = 1e15/(-2*pi*1e3*imag(v(xpix.fd)))
let sf_gain = real(v(col)/v(xpix.fd))
print cfd_hcg_ff sf_gain
set chcg = "$&cfd_hcg_ff"
alter vdcgp dc=0
ac lin 1 1k 1k
let cfd_lcg_ff = 1e15/(-2*pi*1e3*imag(v(xpix.fd)))
let cfd_ratio = cfd_lcg_ff/$chcg
print cfd_lcg_ff cfd_ratio
.endc
.end
