pd_model: charge transfer of the photodiode model through the real transfer gate
* Each packet row has a reference row with the same timing in which the photodiode is empty and an
* ideal current takes exactly N q out of fd while TX is high.
* Rows of 4 us from 1 us: dark; 1, 5, 20, 60 ke- each after its reference; dark; 150 ke- spill with
* TX held low and its 50 ke- reference.
.include $ROOT/benches/lib/pd_model.spice
.param vrst = 2.5
.param q_e = 1.602176634e-19
* packet currents
.param i1k = '1000*q_e/490n'
.param i5k = '5000*q_e/490n'
.param i20k = '20000*q_e/490n'
.param i60k = '60000*q_e/490n'
.param i150k = '150000*q_e/790n'
.param i50k = '50000*q_e/790n'

* supplies and bias
Vdda vdda 0 {vdd}
Vrst vrst 0 {vrst}
Vdcg dcg 0 0
Vrs rs 0 {vdd}
Ibias vdda vbn_load 5u
XMREF vbn_load vbn_load 0 0 sg13_hv_nmos w=5.0u l=4.0u ng=1
* reset low T..T+1.0
Vrstn rst_n 0 pulse(0 {vdd} 2.0u 5n 5n 2.995u 4u)
* TX: read T+2.0..3.0, flush T+0.02..0.15, none in the spill rows
Vtxa tx txf pulse(0 {vrst} 3.0u 5n 5n 0.995u 4u)
Vtxf txf txb pulse(0 {vrst} 1.02u 5n 5n 0.125u 4u)
Vtxb txb 0 pwl(0 0 0.1u 0 0.105u {vrst} 0.5u {vrst} 0.505u 0 42.95u 0 42.955u {-vrst}
+ 44.2u {-vrst} 44.205u 0 46.95u 0 46.955u {-vrst} 48.2u {-vrst} 48.205u 0)
* packets
Iq 0 qin pwl(0 0 9.2u 0 9.21u {i1k} 9.69u {i1k} 9.7u 0
+ 17.2u 0 17.21u {i5k} 17.69u {i5k} 17.7u 0
+ 25.2u 0 25.21u {i20k} 25.69u {i20k} 25.7u 0
+ 33.2u 0 33.21u {i60k} 33.69u {i60k} 33.7u 0
+ 42.1u 0 42.11u {i150k} 42.89u {i150k} 42.9u 0)
* references on fd
Iref fd 0 pwl(0 0 7.2u 0 7.21u {i1k} 7.69u {i1k} 7.7u 0
+ 15.2u 0 15.21u {i5k} 15.69u {i5k} 15.7u 0
+ 23.2u 0 23.21u {i20k} 23.69u {i20k} 23.7u 0
+ 31.2u 0 31.21u {i60k} 31.69u {i60k} 31.7u 0
+ 46.1u 0 46.11u {i50k} 46.89u {i50k} 46.9u 0)

* restore before each flush
Vrestore restore 0 pulse(0 1 0.92u 5n 5n 0.045u 4u)

Xpd pd 0 qin restore pd_model
Xpix vdda 0 vrst pd tx rst_n dcg rs col fd pixel
Xload col vbn_load 0 col_load
Ccol col 0 3p

* With the default trtol the photodiode model stopped with "timestep too small" at sf_cold.
.option method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The transfer errors come from fd differences of 0.04-8 mV on 2.5 V levels, hence nine digits.
option numdgt=9
save v(fd) v(xpd.ne) v(xpd.gathered)
tran 0.5n 48u 0 2n
wrdata pd_model_wave.txt v(fd) v(xpd.ne) v(xpd.gathered)
.endc
.end
