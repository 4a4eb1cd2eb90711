Sequencer co-simulation check: seq_cosim (d_cosim, Verilator) against the row timing
* RESET_N is released after the first rising edge, as in the column bench, so two whole rows
* follow from the fourth (0.35 us), MODE high for row 0 and low for row 1, at the typical logic
* supply. Each phase output is read in reset and at the middle of the cycles either side of each
* of its events; tests/test_seq.py compares the printed levels. $ROOT is filled in by the test.
.param vddd=1.2
.include $ROOT/benches/lib/seq_cosim.spice
Vvddd VDDD 0 {vddd}
* 10 MHz clock: rising edges at 50 ns + k * 100 ns, 1 ns edges
Vclk CLK 0 PULSE(0 {vddd} 50n 1n 1n 49n 100n)
* reset released at 120 ns, through 1 kOhm
Vreset reset_src 0 PWL(0 0 120n 0 121n {vddd})
Rreset reset_src RESET_N 1k
* MODE high through the edge that starts row 0 (0.35 us), low from 4.35 us (before row 1 at 8.35 us)
Vmode MODE 0 PWL(0 {vddd} 4.35u {vddd} 4.351u 0)
Xseq VDDD 0 CLK RESET_N MODE RS RST_N DCG TX AZ SHR SHS seq_cosim
.control
set num_threads=1
save v(rs) v(rst_n) v(dcg) v(tx) v(az) v(shr) v(shs) v(clk)
tran 1n 16.45u
echo "cycle rs rst_n dcg tx az shr shs"
* in reset after the first edge, then through the synchroniser's two edges
foreach t 0.1u 0.2u 0.3u
  meas tran rs_v find v(rs) at=$t
  meas tran rst_n_v find v(rst_n) at=$t
  meas tran dcg_v find v(dcg) at=$t
  meas tran tx_v find v(tx) at=$t
  meas tran az_v find v(az) at=$t
  meas tran shr_v find v(shr) at=$t
  meas tran shs_v find v(shs) at=$t
  echo "reset $t $&rs_v $&rst_n_v $&dcg_v $&tx_v $&az_v $&shr_v $&shs_v"
end
* cycle n of row r runs from 0.35 us + (80 r + n) * 100 ns; its middle is 50 ns later
foreach row 0 1
  foreach cycle 0 1 9 10 18 19 38 39 40 49 50 69 70 71 72 75 76 77 78 79
    let t = 0.4u + (80 * $row + $cycle) * 100n
    meas tran rs_v find v(rs) at=$&t
    meas tran rst_n_v find v(rst_n) at=$&t
    meas tran dcg_v find v(dcg) at=$&t
    meas tran tx_v find v(tx) at=$&t
    meas tran az_v find v(az) at=$&t
    meas tran shr_v find v(shr) at=$&t
    meas tran shs_v find v(shs) at=$&t
    echo "level $row $cycle $&rs_v $&rst_n_v $&dcg_v $&tx_v $&az_v $&shr_v $&shs_v"
  end
end
* delay from a clock edge (row 0, cycle 40: the 44th rising edge, tx's first rise) to tx rising
* through half of VDDD
meas tran tx_delay trig v(clk) val=0.6 rise=44 targ v(tx) val=0.6 rise=1
echo "tx_delay_ns $&tx_delay"
.endc
.end
