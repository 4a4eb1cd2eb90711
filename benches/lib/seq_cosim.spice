* seq_cosim: the row sequencer (rtl/powdcg_seq.sv) co-simulated in ngspice by d_cosim, Verilator.
* Ports: VDDD, VSS (the logic supply: the outputs swing VSS..VDDD); CLK (10 MHz row clock) and MODE
* (1 = HCG, 0 = LCG), analog at the VDDD level, read at half of {vddd}; RS RST_N DCG TX AZ SHR SHS,
* analog at the VDDD level, 1 ns edges, for the row drivers and level shifters.
* The library is $ROOT/build/cosim/powdcg_seq_cosim.so, built by scripts/build_cosim.sh (run it
* first). Its wrapper starts the sequencer all zero (counter at cycle 0, phases low, LCG latched): the
* first rising CLK edge enters cycle 1 of a warm-up row, and the first whole row starts at the 80th
* rising edge (7.95 us for edges at 50 ns + k * 100 ns); cycle n of a row begins at its n-th rising
* edge after that. MODE is sampled at each row's cycle-0 edge. d_cosim draws no supply current: the
* sequencer's VDDD power is the power bench's, with the sequencer as standard-cell transistors.
.subckt seq_cosim VDDD VSS CLK MODE RS RST_N DCG TX AZ SHR SHS
* inputs: a threshold band of 0.4..0.6 VDDD; 1 ns from the analog crossing to the digital edge
Aseq_in [%vd(MODE VSS) %vd(CLK VSS)] [mode_d clk_d] seq_in_bridge
.model seq_in_bridge adc_bridge(in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=1n fall_delay=1n)
* the sequencer: one input vector {mode, clk}, one output vector {rs rst_n dcg tx az shr shs}
Aseq [mode_d clk_d] [rs_d rst_n_d dcg_d tx_d az_d shr_d shs_d] seq_rtl
.model seq_rtl d_cosim simulation="$ROOT/build/cosim/powdcg_seq_cosim.so"
* outputs: 1 ns edges to a 0..1 V level, then scaled to the VDDD node's own voltage
Aseq_out [rs_d rst_n_d dcg_d tx_d az_d shr_d shs_d] [rs_u rst_n_u dcg_u tx_u az_u shr_u shs_u]
+ seq_out_bridge
.model seq_out_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
Brs RS VSS V = v(rs_u)*v(VDDD,VSS)
Brst_n RST_N VSS V = v(rst_n_u)*v(VDDD,VSS)
Bdcg DCG VSS V = v(dcg_u)*v(VDDD,VSS)
Btx TX VSS V = v(tx_u)*v(VDDD,VSS)
Baz AZ VSS V = v(az_u)*v(VDDD,VSS)
Bshr SHR VSS V = v(shr_u)*v(VDDD,VSS)
Bshs SHS VSS V = v(shs_u)*v(VDDD,VSS)
.ends
