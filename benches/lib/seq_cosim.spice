* seq_cosim: the row sequencer in d_cosim (Verilator), phases at the VDDD level
* d_cosim draws no supply current; the power bench runs the sequencer as cells. Verilator starts
* every flip-flop at 0, and a RESET_N that is low from the start takes hold at the first rising
* clock edge, so rst_n is low until then.
.subckt seq_cosim VDDD VSS CLK RESET_N MODE RS RST_N DCG TX AZ SHR SHS
* inputs: threshold band 0.4-0.6 VDDD, 1 ns
Aseq_in [%vd(RESET_N VSS) %vd(MODE VSS) %vd(CLK VSS)] [reset_n_d mode_d clk_d] seq_in_bridge
.model seq_in_bridge adc_bridge(in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=1n fall_delay=1n)

* vlnggen reorders ports, so the wrapper takes one input and one output vector.
Aseq [reset_n_d mode_d clk_d] [rs_d rst_n_d dcg_d tx_d az_d shr_d shs_d] seq_rtl
.model seq_rtl d_cosim simulation="$ROOT/build/cosim/powdcg_seq_cosim.so"

* outputs: 1 ns edges, scaled to the VDDD node, each through 1 kOhm
Aseq_out [rs_d rst_n_d dcg_d tx_d az_d shr_d shs_d] [rs_u rst_n_u dcg_u tx_u az_u shr_u shs_u]
+ seq_out_bridge
.model seq_out_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
Brs rs_v VSS V = v(rs_u)*v(VDDD,VSS)
Rrs rs_v RS 1k
Brst_n rst_n_v VSS V = v(rst_n_u)*v(VDDD,VSS)
Rrst_n rst_n_v RST_N 1k
Bdcg dcg_v VSS V = v(dcg_u)*v(VDDD,VSS)
Rdcg dcg_v DCG 1k
Btx tx_v VSS V = v(tx_u)*v(VDDD,VSS)
Rtx tx_v TX 1k
Baz az_v VSS V = v(az_u)*v(VDDD,VSS)
Raz az_v AZ 1k
Bshr shr_v VSS V = v(shr_u)*v(VDDD,VSS)
Rshr shr_v SHR 1k
Bshs shs_v VSS V = v(shs_u)*v(VDDD,VSS)
Rshs shs_v SHS 1k
.ends
