ota_pm: loop gain of the CDS amplifier in its reset and amplify phases
* The loop is broken between the OTA's output (vota) and vo, once with a series voltage and once, in
* an identical copy, with a shunt current injection (Middlebrook's general feedback theorem). The
* column line is its 2 pF without the pixel, the lightest load on vg, so the loop gain is highest.

* supply and phase levels
VDDA vdda 0 {vdd}

* reset phase levels
VAZR azr 0 {vdd}
VAZNR aznr 0 0
* amplify phase levels
VAZA aza 0 0
VAZNA azna 0 {vdd}
VON on 0 {vdd}
VOFF off 0 0
* DC level through 1 GOhm
VCOLDC coldc 0 1.6

* reset phase, voltage injection
IBRV vdda ibrv 5u
XBRV vdda 0 ibrv vbnlrv vbnrv vbncrv vbprv vbpcrv vcmrv bias
XARV vdda 0 colrv outrrv outsrv vcmrv vbprv vbnrv vbncrv vbpcrv azr aznr off on off on votarv vorv vgrv vprv cds_amp
VPRV votarv vorv DC 0 AC 1
CCOLRV colrv 0 2p
RCOLRV colrv coldc 1G
CORRV outrrv 0 1p
COSRV outsrv 0 1p
RHRRV outrrv coldc 1G
RHSRV outsrv coldc 1G

* reset phase, current injection
IBRI vdda ibri 5u
XBRI vdda 0 ibri vbnlri vbnri vbncri vbpri vbpcri vcmri bias
XARI vdda 0 colri outrri outsri vcmri vbpri vbnri vbncri vbpcri azr aznr off on off on votari vori vgri vpri cds_amp
VPRI votari vori DC 0
IPRI 0 vori DC 0 AC 1
CCOLRI colri 0 2p
RCOLRI colri coldc 1G
CORRI outrri 0 1p
COSRI outsri 0 1p
RHRRI outrri coldc 1G
RHSRI outsri coldc 1G

* amplify phase, voltage injection
* vg and vp float in this phase. 1e12 H anchors hold the reset phase's operating point at DC and
* are open at every frequency that the margin depends on.
IBAV vdda ibav 5u
XBAV vdda 0 ibav vbnlav vbnav vbncav vbpav vbpcav vcmav bias
XAAV vdda 0 colav outrav outsav vcmav vbpav vbnav vbncav vbpcav aza azna off on on off votaav voav vgav vpav cds_amp
VPAV votaav voav DC 0 AC 1
CCOLAV colav 0 2p
RCOLAV colav coldc 1G
CORAV outrav 0 1p
COSAV outsav 0 1p
RHRAV outrav coldc 1G
RHSAV outsav coldc 1G
LGAV vgav voav 1e12
LPAV vpav vcmav 1e12

* amplify phase, current injection
IBAI vdda ibai 5u
XBAI vdda 0 ibai vbnlai vbnai vbncai vbpai vbpcai vcmai bias
XAAI vdda 0 colai outrai outsai vcmai vbpai vbnai vbncai vbpcai aza azna off on on off votaai voai vgai vpai cds_amp
VPAI votaai voai DC 0
IPAI 0 voai DC 0 AC 1
CCOLAI colai 0 2p
RCOLAI colai coldc 1G
CORAI outrai 0 1p
COSAI outsai 0 1p
RHRAI outrai coldc 1G
RHSAI outsai coldc 1G
LGAI vgai voai 1e12
LPAI vpai vcmai 1e12

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let vcm_v = v(vcmrv)
print vcm_v > ota_pm_op.txt
ac dec 40 10 1e9

* loop gain of each phase
let tvr = -v(votarv)/v(vorv)
let ipr = i(vpri)
let tir = -ipr/(ipr + 1)
let tr = (tvr*tir - 1)/(tvr + tir + 2)
let tva = -v(votaav)/v(voav)
let ipa = i(vpai)
let tia = -ipa/(ipa + 1)
let ta = (tva*tia - 1)/(tva + tia + 2)

let tr_re = real(tr)
let tr_im = imag(tr)
let ta_re = real(ta)
let ta_im = imag(ta)
wrdata ota_pm_loop.txt tr_re tr_im ta_re ta_im
.endc
.end
