driver: delay and energy of each edge of the row drivers and the switch level shifter
* each device on supplies of its own
.param vrst=2.5
.option method=gear reltol=1e-4

* IN starts low, so the latches start defined
Vin in 0 PWL(0 0 200n 0 201n {vddd} 1200n {vddd} 1201n 0)

* DCG driver into 3 pF
Vdda_dcg vdda_dcg 0 {vdd}
Vddd_dcg vddd_dcg 0 {vddd}
Xdcg vdda_dcg vddd_dcg 0 vdda_dcg in dcg row_driver
Cdcg dcg 0 3p

* TX driver into 0.5 pF, on VRST
Vdda_tx vdda_tx 0 {vdd}
Vddd_tx vddd_tx 0 {vddd}
Vrst_tx vrst_tx 0 {vrst}
Xtx vdda_tx vddd_tx 0 vrst_tx in tx row_driver
Ctx tx 0 0.5p

* level shifter into 50 fF a side
Vdda_ls vdda_ls 0 {vdd}
Vddd_ls vddd_ls 0 {vddd}
Xls vdda_ls vddd_ls 0 in sw sw_n level_shifter
Csw sw 0 50f
Csw_n sw_n 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 1 fs resolution at 2.2 us
option numdgt=9
save in dcg tx sw sw_n vdda_dcg vddd_dcg vdda_tx vddd_tx vrst_tx vdda_ls vddd_ls i(vdda_dcg) i(vddd_dcg) i(vdda_tx) i(vddd_tx) i(vrst_tx) i(vdda_ls) i(vddd_ls)
tran 0.1n 2.2u
wrdata driver_wave.txt v(in) v(dcg) v(tx) v(sw) v(sw_n) v(vdda_dcg) v(vddd_dcg) v(vdda_tx) v(vddd_tx) v(vrst_tx) v(vdda_ls) v(vddd_ls) i(vdda_dcg) i(vddd_dcg) i(vdda_tx) i(vddd_tx) i(vrst_tx) i(vdda_ls) i(vddd_ls)
.endc
.end
