pd_model: charge conservation of the photodiode model behind the real pixel's transfer gate
* What is measured (architecture, "pd model"; design review R7): that TX at 2.5 V moves a packet of
* N electrons, put on the photodiode by a charge-exact current into QIN, onto fd as N q +-0.5 %;
* that nothing stays behind; and that past 100 ke- the charge spills over the TX barrier into fd.
* Method: the pixel in LCG (fd swing 0.5 V at 60 ke-), reset at 2.5 V, read at fd itself. Each
* packet row (the photodiode's N electrons through TX) has a reference row with the same timing,
* in which the photodiode is empty and an ideal current takes exactly N q out of fd while TX is
* high. Both rows see the same fd capacitance over the same swing, so
*   transfer_err_pct = ((dV_packet - dV_dark) / (dV_reference - dV_dark) - 1) * 100,
* dV = V_fd before TX - V_fd after TX. residual_e: the extra signal of a dark row read right after
* the 60 ke- row (what TX left in the photodiode), in electrons of the 1 ke- reference;
* pd_state_e: the model's own electron count after that transfer (0 or below is empty).
* Spill: 150 ke- into the photodiode with the reset open and TX low; pd_held_ke is what the model
* holds 1 us after the packet (its capacity), spill_ke what reached fd by then, scaled from a
* reference row that takes 50 ke- out of fd directly with the same timing (fd read at T+1.08 and
* T+2.9 us).
* Rows of 4 us, T = 1 us + 4 us * r: rst_n down at T, packet into the photodiode at T+0.2..0.7 us,
* rst_n up at T+1.0, fd read at T+1.9, TX up T+2.0 (reference current T+2.2..2.7), TX down T+3.0,
* fd read at T+3.9. Rows: r0 dark; r1/r2 1 ke- reference/packet; r3/r4 5 ke-; r5/r6 20 ke-;
* r7/r8 60 ke-; r9 dark; r10 spill (150 ke-, injected T+1.1..1.9, TX held low); r11 its reference.
.include $ROOT/benches/lib/pd_model.spice
.param vrst = 2.5
.param q_e = 1.602176634e-19
* trapezoids with 10 ns edges: area = I * (duration - 10 ns)
.param i1k = '1000*q_e/490n'
.param i5k = '5000*q_e/490n'
.param i20k = '20000*q_e/490n'
.param i60k = '60000*q_e/490n'
.param i150k = '150000*q_e/790n'
.param i50k = '50000*q_e/790n'

Vdda vdda 0 {vdd}
Vrst vrst 0 {vrst}
Vdcg dcg 0 0
Vrs rs 0 {vdd}
Ibias vdda vbn_load 5u
XMREF vbn_load vbn_load 0 0 sg13_hv_nmos w=5.0u l=4.0u ng=1
* reset: low for the first 1 us of every row (and from t = 0 to the first row's T+1.0)
Vrstn rst_n 0 pulse(0 {vdd} 2.0u 5n 5n 2.995u 4u)
* TX: high T+2.0..3.0 in every row; plus a flush before the first row (0.1-0.5 us, reset low);
* minus the row's pulse in the spill rows r10 and r11 (43-44 us, 47-48 us)
Vtxa tx txb pulse(0 {vrst} 3.0u 5n 5n 0.995u 4u)
Vtxb txb 0 pwl(0 0 0.1u 0 0.105u {vrst} 0.5u {vrst} 0.505u 0 42.95u 0 42.955u {-vrst}
+ 44.2u {-vrst} 44.205u 0 46.95u 0 46.955u {-vrst} 48.2u {-vrst} 48.205u 0)
* packets into the photodiode (TX low, reset holding fd)
Iq 0 qin pwl(0 0 9.2u 0 9.21u {i1k} 9.69u {i1k} 9.7u 0
+ 17.2u 0 17.21u {i5k} 17.69u {i5k} 17.7u 0
+ 25.2u 0 25.21u {i20k} 25.69u {i20k} 25.7u 0
+ 33.2u 0 33.21u {i60k} 33.69u {i60k} 33.7u 0
+ 42.1u 0 42.11u {i150k} 42.89u {i150k} 42.9u 0)
* references: exactly N q taken out of fd while TX is high (r11: TX low)
Iref xpix.fd 0 pwl(0 0 7.2u 0 7.21u {i1k} 7.69u {i1k} 7.7u 0
+ 15.2u 0 15.21u {i5k} 15.69u {i5k} 15.7u 0
+ 23.2u 0 23.21u {i20k} 23.69u {i20k} 23.7u 0
+ 31.2u 0 31.21u {i60k} 31.69u {i60k} 31.7u 0
+ 46.1u 0 46.11u {i50k} 46.89u {i50k} 46.9u 0)

Xpd pd 0 qin pd_model
Xpix vdda 0 vrst pd tx rst_n dcg rs col pixel
Xload col vbn_load 0 col_load
Ccol col 0 3p

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(xpix.fd) v(xpd.ne)
tran 0.5n 48u 0 2n
* dV of each row r0..r9 (fd before TX minus fd after), kept as variables dv0..dv9
set ok = 1
foreach r 0 1 2 3 4 5 6 7 8 9
  let tb = 1e-6 + 4e-6*$r + 1.9e-6
  let ta = 1e-6 + 4e-6*$r + 3.9e-6
  let fb = 1e30
  let fa = 1e30
  meas tran fb find v(xpix.fd) at=$&tb
  meas tran fa find v(xpix.fd) at=$&ta
  if fb > 1e29
    set ok = 0
  end
  if fa > 1e29
    set ok = 0
  end
  let dv = fb - fa
  set dv{$r} = "$&dv"
end
* spill row r10 and its reference r11: fd drop from T+1.08 (before the packet) to T+2.9 us
let s10b = 1e30
let s10a = 1e30
let s11b = 1e30
let s11a = 1e30
let held = 1e30
let ne60 = 1e30
meas tran s10b find v(xpix.fd) at=42.08u
meas tran s10a find v(xpix.fd) at=43.9u
meas tran s11b find v(xpix.fd) at=46.08u
meas tran s11a find v(xpix.fd) at=47.9u
meas tran held find v(xpd.ne) at=43.9u
meas tran ne60 find v(xpd.ne) at=36.9u
let spill_worst = max(max(s10b, s10a), max(max(s11b, s11a), max(held, ne60)))
if spill_worst > 1e29
  set ok = 0
end
if $ok = 0
  echo "transfer_err_1ke_pct = none"
  echo "transfer_err_5ke_pct = none"
  echo "transfer_err_20ke_pct = none"
  echo "transfer_err_60ke_pct = none"
  echo "residual_e = none"
  echo "pd_state_e = none"
  echo "pd_held_ke = none"
  echo "spill_ke = none"
else
  let transfer_err_1ke_pct = (($dv2 - $dv0)/($dv1 - $dv0) - 1)*100
  let transfer_err_5ke_pct = (($dv4 - $dv0)/($dv3 - $dv0) - 1)*100
  let transfer_err_20ke_pct = (($dv6 - $dv0)/($dv5 - $dv0) - 1)*100
  let transfer_err_60ke_pct = (($dv8 - $dv0)/($dv7 - $dv0) - 1)*100
  let residual_e = ($dv9 - $dv0)/($dv1 - $dv0)*1000
  let pd_state_e = ne60*1000
  let pd_held_ke = held
  let spill_ke = 50*(s10b - s10a)/(s11b - s11a)
  print transfer_err_1ke_pct transfer_err_5ke_pct transfer_err_20ke_pct transfer_err_60ke_pct
  print residual_e pd_state_e pd_held_ke spill_ke
end
.endc
.end
