settle: settling of each CDS sample (SHR and SHS) for HCG 0, 1, 10 ke- and LCG 1, 40 ke- (R11)
* Specification row cds_settling: each CDS sample settles to 0.1 % within 2 us in both modes.
* Definition (specification): settling of a sample is the time from the start of its window (the
* amplifier reset opening for SHR, the transfer gate closing for SHS) after which the held voltage
* stays within 0.1 % of the larger of that read's CDS signal (V_SHS - V_SHR at the end of a long
* window) and 1 V. benches/post/settle.py measures it on OUTR and OUTS and prints settle_us ten
* times: SHR then SHS of each read, reads in the order below.
* Circuit: the pixel, the photodiode model, the column load, the bias block and the CDS amplifier;
* the column line's 2 pF and the next stage's 1 pF on OUTR and OUTS. Phases are ideal sources at the
* corner's rails (RS, RST_N, DCG, AZ, SHR, SHS 0/VDDA, TX 0/VRST = 2.5 V), 5 ns edges.
* Rows follow the architecture's row timing with both windows held 6 us instead of 2 us
* (cycle = 100 ns, row of 160 cycles = 16 us, row r starts at T = 0.8 us + 16 us * r):
*   c0 rs up, rst_n down, az up | c1 dcg <- mode | c2-c7 packet into the photodiode (TX low)
*   c10 rst_n up | c19 az down, shr up: SHR window opens | c79 shr down (SHR sample)
*   c80 tx up, shs up | c90 tx down: SHS window opens | c150 shs down (SHS sample)
*   c151 rst_n down, c152 tx up, c156 tx down, c157 rst_n up: flush | c158 rs down
* The first 0.8 us is a flush, so the photodiode starts its first row empty.
* Reads: r0 HCG 0 e-, r1 HCG 1 ke-, r2 HCG 10 ke-, r3 LCG 1 ke-, r4 LCG 40 ke-.
.include $ROOT/benches/lib/pd_model.spice
.param vrst = 2.5
.param q_e = 1.602176634e-19
* packet currents: N e- over an equal-area trapezoid of 500 ns (10 ns edges), at c2-c7
.param i_1k = '1000*q_e/500n'
.param i_10k = '10000*q_e/500n'
.param i_40k = '40000*q_e/500n'

Vdda vdda 0 {vdd}
Vrst vrst 0 {vrst}
Ibias vdda ibias 5u

* row phases: the segment from 0.8 us to 16.8 us repeats for every row (r = 0.8u)
Vrs rs 0 pwl(0 0 0.8u 0 0.805u {vdd} 16.6u {vdd} 16.605u 0 16.8u 0) r=0.8u
Vrstn rst_n 0 pwl(0 0 0.5u 0 0.505u {vdd} 0.8u {vdd} 0.805u 0 1.8u 0 1.805u {vdd}
+ 15.9u {vdd} 15.905u 0 16.5u 0 16.505u {vdd} 16.8u {vdd}) r=0.8u
Vtx tx 0 pwl(0 0 0.05u 0 0.055u {vrst} 0.4u {vrst} 0.405u 0 0.8u 0 8.8u 0 8.805u {vrst} 9.8u {vrst}
+ 9.805u 0 16.0u 0 16.005u {vrst} 16.4u {vrst} 16.405u 0 16.8u 0) r=0.8u
Vaz az 0 pwl(0 0 0.8u 0 0.805u {vdd} 2.7u {vdd} 2.705u 0 16.8u 0) r=0.8u
Vazn az_n 0 pwl(0 {vdd} 0.8u {vdd} 0.805u 0 2.7u 0 2.705u {vdd} 16.8u {vdd}) r=0.8u
Vshr shr 0 pwl(0 0 0.8u 0 2.7u 0 2.705u {vdd} 8.7u {vdd} 8.705u 0 16.8u 0) r=0.8u
Vshrn shr_n 0 pwl(0 {vdd} 0.8u {vdd} 2.7u {vdd} 2.705u 0 8.7u 0 8.705u {vdd} 16.8u {vdd}) r=0.8u
Vshs shs 0 pwl(0 0 0.8u 0 8.8u 0 8.805u {vdd} 15.8u {vdd} 15.805u 0 16.8u 0) r=0.8u
Vshsn shs_n 0 pwl(0 {vdd} 0.8u {vdd} 8.8u {vdd} 8.805u 0 15.8u 0 15.805u {vdd} 16.8u {vdd}) r=0.8u
* mode: HCG (DCG at VDDA) for rows 0-2, LCG (DCG at 0) from row 3's c1 (48.9 us)
Vdcg dcg 0 pwl(0 {vdd} 48.9u {vdd} 48.905u 0)
* packets at c2-c7: 1 ke- in row 1, 10 ke- in row 2, 1 ke- in row 3, 40 ke- in row 4
Iq 0 qin pwl(0 0 17.0u 0 17.01u {i_1k} 17.5u {i_1k} 17.51u 0
+ 33.0u 0 33.01u {i_10k} 33.5u {i_10k} 33.51u 0
+ 49.0u 0 49.01u {i_1k} 49.5u {i_1k} 49.51u 0
+ 65.0u 0 65.01u {i_40k} 65.5u {i_40k} 65.51u 0)

Xpd pd 0 qin pd_model
Xpix vdda 0 vrst pd tx rst_n dcg rs col pixel
Ccol col 0 2p
Xload col vbn_load 0 col_load
Xbias vdda 0 ibias vbn_load vbn vbnc vbp vbpc vcm bias
Xamp vdda 0 col outr outs vcm vbp vbn vbnc vbpc az az_n shr shr_n shs shs_n cds_amp
* the next stage's 1 pF on each held output
Cnextr outr 0 1p
Cnexts outs 0 1p

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(outr) v(outs)
tran 1n 80.8u 0 2n
* the post script reads the held outputs; it fails on a run that ends early
wrdata settle_wave.txt v(outr) v(outs)
.endc
.end
