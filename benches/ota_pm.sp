ota_pm: loop gain and phase margin of the CDS amplifier in its reset and amplify phases (Tian's method)
* Specification row ota_phase_margin: the OTA phase margin is 60 degrees or more in both phases at
* every corner; this bench prints pm_deg once for each phase (reset first, then amplify).
* The loop is broken at the cds_amp's probe point (the OTA's output pin feeding vo, inside the
* block): one copy of the circuit gets the series voltage injection (pm_vac = 1), a second identical
* copy the shunt current injection (pm_iac = 1); both copies keep the whole network and its
* operating point. Loop gain T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(vota)/v(vo) of the first
* copy, Ti = -i(Vprobe) / (i(Vprobe) + 1) of the second (Middlebrook's general feedback theorem).
* Each copy has its own bias block (5 uA into IBIAS) so the two injections cannot meet.
* Column line: its 2 pF with the pixel left out, the lightest load that vg sees through Cs (the
* source follower only adds load): the highest loop gain, the lowest phase margin.
* Also printed (R10): vcm_v and a0_db, the OTA's low-frequency gain at its reset-phase operating
* point (|T| at 10 Hz with beta = 1), and ugf_mhz for each phase.

VDDA vdda 0 {vdd}
* phase levels at the corner's rails: reset phase (AZ on, SHR and SHS open)
VAZR azr 0 {vdd}
VAZNR aznr 0 0
* amplify phase (AZ open, SHS closed onto C_S and the next stage's 1 pF)
VAZA aza 0 0
VAZNA azna 0 {vdd}
VON on 0 {vdd}
VOFF off 0 0
* the column's dark level, held through 1 GOhm so the line is AC-open with its 2 pF
VCOLDC coldc 0 1.6
* outputs whose hold switch is open float at DC: 1 GOhm to the same level gives the operating point
* a path (their next-stage 1 pF stays on each)

* ---- reset phase, voltage injection ----
IBRV vdda ibrv 5u
XBRV vdda 0 ibrv vbnlrv vbnrv vbncrv vbprv vbpcrv vcmrv bias
XARV vdda 0 colrv outrrv outsrv vcmrv vbprv vbnrv vbncrv vbpcrv azr aznr off on off on cds_amp pm_vac=1
CCOLRV colrv 0 2p
RCOLRV colrv coldc 1G
CORRV outrrv 0 1p
COSRV outsrv 0 1p
RHRRV outrrv coldc 1G
RHSRV outsrv coldc 1G
* ---- reset phase, current injection ----
IBRI vdda ibri 5u
XBRI vdda 0 ibri vbnlri vbnri vbncri vbpri vbpcri vcmri bias
XARI vdda 0 colri outrri outsri vcmri vbpri vbnri vbncri vbpcri azr aznr off on off on cds_amp pm_iac=1
CCOLRI colri 0 2p
RCOLRI colri coldc 1G
CORRI outrri 0 1p
COSRI outsri 0 1p
RHRRI outrri coldc 1G
RHSRI outsri coldc 1G
* ---- amplify phase, voltage injection ----
* vg and vp float in this phase; noiseless anchors keep the reset phase's operating point at DC
* (vg tied to vo, vp to VCM, as the AZ switches left them) and are open at every frequency the
* margin depends on (1e12 H: 6e18 Ohm at 1 MHz; the sweep starts at 10 kHz)
IBAV vdda ibav 5u
XBAV vdda 0 ibav vbnlav vbnav vbncav vbpav vbpcav vcmav bias
XAAV vdda 0 colav outrav outsav vcmav vbpav vbnav vbncav vbpcav aza azna off on on off cds_amp pm_vac=1
CCOLAV colav 0 2p
RCOLAV colav coldc 1G
CORAV outrav 0 1p
COSAV outsav 0 1p
RHRAV outrav coldc 1G
RHSAV outsav coldc 1G
LGAV xaav.vg xaav.vo 1e12
LPAV xaav.vp vcmav 1e12
* ---- amplify phase, current injection ----
IBAI vdda ibai 5u
XBAI vdda 0 ibai vbnlai vbnai vbncai vbpai vbpcai vcmai bias
XAAI vdda 0 colai outrai outsai vcmai vbpai vbnai vbncai vbpcai aza azna off on on off cds_amp pm_iac=1
CCOLAI colai 0 2p
RCOLAI colai coldc 1G
CORAI outrai 0 1p
COSAI outsai 0 1p
RHRAI outrai coldc 1G
RHSAI outsai coldc 1G
LGAI xaai.vg xaai.vo 1e12
LPAI xaai.vp vcmai 1e12

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let vcm_v = v(vcmrv)
echo "vcm_v = $&vcm_v"
ac dec 40 10 1e9
* Tv from the voltage-injection copy, Ti from the current-injection copy; T for each phase
let tvr = -v(xarv.vota)/v(xarv.vo)
let ipr = i(v.xari.vprobe)
let tir = -ipr/(ipr + 1)
let tr = (tvr*tir - 1)/(tvr + tir + 2)
let tva = -v(xaav.vota)/v(xaav.vo)
let ipa = i(v.xaai.vprobe)
let tia = -ipa/(ipa + 1)
let ta = (tva*tia - 1)/(tva + tia + 2)
let tr_db = db(tr)
let ta_db = db(ta)
let tr_ph = 180/pi*cph(tr)
let ta_ph = 180/pi*cph(ta)
* sentinels: a meas that fails leaves them at -999, and the figure prints as none
let a0_r = -999
let ugf_r = -999
let ph_r = -999
let ugf_a = -999
let ph_a = -999
meas ac a0_r find tr_db at=10
meas ac ugf_r when tr_db=0 fall=1
meas ac ugf_a when ta_db=0 fall=1
if ugf_r > 0
  meas ac ph_r find tr_ph at=ugf_r
end
if ugf_a > 0
  meas ac ph_a find ta_ph at=ugf_a
end
let ok = 1
if a0_r > -999
  echo "a0_db = $&a0_r"
else
  echo "a0_db = none"
  let ok = 0
end
* reset phase
if ph_r > -999
  let pm_r = 180 + ph_r
  let f_r = ugf_r/1e6
  echo "pm_deg = $&pm_r"
  echo "ugf_mhz = $&f_r"
else
  echo "pm_deg = none"
  let ok = 0
end
* amplify phase
if ph_a > -999
  let pm_a = 180 + ph_a
  let f_a = ugf_a/1e6
  echo "pm_deg = $&pm_a"
  echo "ugf_mhz = $&f_a"
else
  echo "pm_deg = none"
  let ok = 0
end
if ok = 0
  quit 1
end
.endc
.end
