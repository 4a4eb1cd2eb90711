Row drivers and switch level shifter: delay and energy of each edge into the row-line and switch loads (R8)
* The architecture's row lines (R8): DCG carries 3 pF (160 DCG gates), TX 0.5 pF with the driver's last
* stage on VRST = 2.5 V (R5); the level shifter drives 50 fF on each of OUT and OUT_N (the AZ, SHR, SHS
* switch gates with wiring). Each device under test has supplies of its own, so each edge's energy is
* its own. IN is a sequencer phase at the VDDD level with 1 ns edges (as benches/lib/seq_cosim.spice).
* Printed, for each edge in the order DCG rise, DCG fall, TX rise, TX fall, LS OUT rise, OUT fall,
* OUT_N rise, OUT_N fall:
*   delay_ns  from IN crossing VDDD/2 to the output crossing half its swing (VHI/2; VDDA/2 for the LS)
*   energy_pj drawn from that device's VDDA, VDDD and VHI over the edge's 1 us window (the row line's
*             C V VHI, its crowbar and latch contention, leakage)
* Limit (architecture, row_driver): delay <= 50 ns into the row line at ss_cold and sf_cold.
.param vrst=2.5
.option method=gear reltol=1e-4

* IN: low from the start (the latches start from a defined input), up at 0.2 us, down at 1.2 us
Vin in 0 PWL(0 0 200n 0 201n {vddd} 1200n {vddd} 1201n 0)

* DCG row driver into 3 pF, last stage on VDDA
Vdda_dcg vdda_dcg 0 {vdd}
Vddd_dcg vddd_dcg 0 {vddd}
Xdcg vdda_dcg vddd_dcg 0 vdda_dcg in dcg row_driver
Cdcg dcg 0 3p

* TX row driver into 0.5 pF, last stage on VRST
Vdda_tx vdda_tx 0 {vdd}
Vddd_tx vddd_tx 0 {vddd}
Vrst_tx vrst_tx 0 {vrst}
Xtx vdda_tx vddd_tx 0 vrst_tx in tx row_driver
Ctx tx 0 0.5p

* switch level shifter into 50 fF on each output
Vdda_ls vdda_ls 0 {vdd}
Vddd_ls vddd_ls 0 {vddd}
Xls vdda_ls vddd_ls 0 in sw sw_n level_shifter
Csw sw 0 50f
Csw_n sw_n 0 50f

.control
set num_threads=1
save in dcg tx sw sw_n vdda_dcg vddd_dcg vdda_tx vddd_tx vrst_tx vdda_ls vddd_ls i(vdda_dcg) i(vddd_dcg) i(vdda_tx) i(vddd_tx) i(vrst_tx) i(vdda_ls) i(vddd_ls)
tran 0.1n 2.2u
* thresholds: half of each supply as simulated
let in_half = v(vddd_dcg)[0] / 2
let a_half = v(vdda_dcg)[0] / 2
let r_half = v(vrst_tx)[0] / 2
* power drawn by each device under test (sources' currents flow into their + node)
let p_dcg = -(v(vdda_dcg) * i(vdda_dcg) + v(vddd_dcg) * i(vddd_dcg))
let p_tx = -(v(vdda_tx) * i(vdda_tx) + v(vddd_tx) * i(vddd_tx) + v(vrst_tx) * i(vrst_tx))
let p_ls = -(v(vdda_ls) * i(vdda_ls) + v(vddd_ls) * i(vddd_ls))
* delays
meas tran dcg_rise_s trig v(in) val=$&in_half rise=1 targ v(dcg) val=$&a_half rise=1
meas tran dcg_fall_s trig v(in) val=$&in_half fall=1 targ v(dcg) val=$&a_half fall=1
meas tran tx_rise_s trig v(in) val=$&in_half rise=1 targ v(tx) val=$&r_half rise=1
meas tran tx_fall_s trig v(in) val=$&in_half fall=1 targ v(tx) val=$&r_half fall=1
meas tran ls_rise_s trig v(in) val=$&in_half rise=1 targ v(sw) val=$&a_half rise=1
meas tran ls_fall_s trig v(in) val=$&in_half fall=1 targ v(sw) val=$&a_half fall=1
meas tran lsn_rise_s trig v(in) val=$&in_half fall=1 targ v(sw_n) val=$&a_half rise=1
meas tran lsn_fall_s trig v(in) val=$&in_half rise=1 targ v(sw_n) val=$&a_half fall=1
* energy of each edge: 1 us windows that start 10 ns before it (the level shifter's two outputs
* switch on one edge of IN: one energy for each IN edge)
meas tran dcg_rise_j integ p_dcg from=190n to=1190n
meas tran dcg_fall_j integ p_dcg from=1190n to=2190n
meas tran tx_rise_j integ p_tx from=190n to=1190n
meas tran tx_fall_j integ p_tx from=1190n to=2190n
meas tran ls_rise_j integ p_ls from=190n to=1190n
meas tran ls_fall_j integ p_ls from=1190n to=2190n
* figures (a meas that failed leaves no vector, and the let then stops the deck with an error)
echo "edge: DCG rise (3 pF, VHI = VDDA)"
let delay_ns = dcg_rise_s * 1e9
let energy_pj = dcg_rise_j * 1e12
print delay_ns energy_pj
echo "edge: DCG fall"
let delay_ns = dcg_fall_s * 1e9
let energy_pj = dcg_fall_j * 1e12
print delay_ns energy_pj
echo "edge: TX rise (0.5 pF, VHI = VRST)"
let delay_ns = tx_rise_s * 1e9
let energy_pj = tx_rise_j * 1e12
print delay_ns energy_pj
echo "edge: TX fall"
let delay_ns = tx_fall_s * 1e9
let energy_pj = tx_fall_j * 1e12
print delay_ns energy_pj
echo "edge: level shifter IN rise (OUT rise, OUT_N fall; 50 fF each)"
let delay_ns = ls_rise_s * 1e9
print delay_ns
let delay_ns = lsn_fall_s * 1e9
let energy_pj = ls_rise_j * 1e12
print delay_ns energy_pj
echo "edge: level shifter IN fall (OUT fall, OUT_N rise)"
let delay_ns = ls_fall_s * 1e9
print delay_ns
let delay_ns = lsn_rise_s * 1e9
let energy_pj = ls_fall_j * 1e12
print delay_ns energy_pj
.endc
.end
