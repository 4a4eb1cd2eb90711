* level_shifter: 1.2 V -> 3.3 V level shifter for the CDS amplifier's local switch phases (AZ, SHR,
* SHS), non-inverting, with both polarities for the transmission gates.
* Ports: VDDA (3.0-3.6 V), VDDD (1.08-1.32 V), VSS; IN (0/VDDD, from the sequencer, 1-2 ns edges);
*   OUT (0/VDDA, high when IN is high), OUT_N (its complement). Loads: switch gates, <= 50 fF each.
* Structure: an lv inverter on VDDD makes IN's complement; two hv NMOS pull-downs, one on IN and one
*   on the complement, flip a cross-coupled hv PMOS latch (lat, lat_n); an hv inverter from each latch
*   node drives each output, so the switch load never sits on the latch while it flips.
* Budget: no static current in either state; flips at sf_cold (slow NMOS with VDDD = 1.08 V on its
*   gate against fast PMOS on VDDA = 3.6 V, -20 C): each pull-down sinks several times what its
*   latch PMOS sources at full VSG; delay <= 10 ns into 50 fF at every corner (benches/driver.sp).
.subckt level_shifter VDDA VDDD VSS IN OUT OUT_N
* complement of IN on VDDD. lv, minimum length: it drives one 4 um hv gate (about 10 fF)
XMINV_P in_n IN VDDD VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XMINV_N in_n IN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
* pull-downs: gate at VDDD only (VGS 1.08 V at sf_cold, about 0.35 V over threshold cold and slow).
* gm/ID 4 at L = 0.45 um (tables/nmos_hv_gmid.csv): 34 uA/um at VGS 1.1 V, tt; 4 um sinks ~100 uA
* at tt and keeps over 3x the latch PMOS's current at sf_cold
XMN_SET lat_n IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMN_CLR lat in_n VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
* cross-coupled latch PMOS: weak on purpose (narrow, L = 1.5 um), so the pull-downs win the
* contention; at VSG 3.6 V it sources ~10 uA, which still lifts the ~10 fF latch node in a few ns
XMP_SET lat lat_n VDDA VDDA sg13_hv_pmos w=0.3u l=1.5u ng=1
XMP_CLR lat_n lat VDDA VDDA sg13_hv_pmos w=0.3u l=1.5u ng=1
* output inverters on VDDA: OUT = not lat_n, OUT_N = not lat. Sized for 50 fF in a few ns; the hv
* PMOS carries ~4x less current per um than the NMOS (tables, gm/ID 4 at L = 0.45 um), so 3:1.
XMOUT_P OUT lat_n VDDA VDDA sg13_hv_pmos w=1.5u l=0.45u ng=1
XMOUT_N OUT lat_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMOUTN_P OUT_N lat VDDA VDDA sg13_hv_pmos w=1.5u l=0.45u ng=1
XMOUTN_N OUT_N lat VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends
