ota_pm: loop gain and phase margin of the CDS amplifier in its reset and amplify phases (Tian's method)
* Specification row ota_phase_margin: the OTA phase margin is 60 degrees or more in both phases at
* every corner; the bench's post (benches/post/ota_pm.py) prints pm_deg once for each phase (reset
* first, then amplify), the margin at the first frequency where |T| falls through 1.
* The loop is broken at the cds_amp's probe point (the OTA's output pin feeding vo, inside the
* block): one copy of the circuit gets the series voltage injection (pm_vac = 1), a second identical
* copy the shunt current injection (pm_iac = 1); both copies keep the whole network and its
* operating point. Loop gain T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(vota)/v(vo) of the first
* copy, Ti = -i(Vprobe) / (i(Vprobe) + 1) of the second (Middlebrook's general feedback theorem).
* Each copy has its own bias block (5 uA into IBIAS) so the two injections cannot meet.
* Column line: its 2 pF with the pixel left out, the lightest load that vg sees through Cs (the
* source follower only adds load): the highest loop gain, the lowest phase margin.
* Also printed by the post (R10): vcm_v and a0_db, the OTA's low-frequency gain at its reset-phase
* operating point (|T| at 10 Hz with beta = 1), and ugf_mhz for each phase.
* Written to the run folder: ota_pm_op.txt (vcm_v at the operating point) and ota_pm_loop.txt
* (frequency, then the real and imaginary parts of T in the reset phase and in the amplify phase).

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
set wr_singlescale
set wr_vecnames
option numdgt=7
* the deck only simulates and writes; benches/post/ota_pm.py measures (measure.gain_at,
* measure.phase_margin) and prints every figure
op
* the OTA's common-mode reference at the reset phase's operating point, for the post to print
let vcm_v = v(vcmrv)
print vcm_v > ota_pm_op.txt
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
* T of each phase as its real and imaginary parts, one column each, against frequency
let tr_re = real(tr)
let tr_im = imag(tr)
let ta_re = real(ta)
let ta_im = imag(ta)
wrdata ota_pm_loop.txt tr_re tr_im ta_re ta_im
.endc
.end
