* ota: folded-cascode OTA, PMOS input
.subckt ota VDDA VSS INP INN OUT VBP VBN VBNC VBPC
* tail, gm/ID 6, L 2u, 18 uA
XMTAIL tail VBP VDDA VDDA sg13_hv_pmos w=28u l=2u ng=2

* input pair, gm/ID 17, L 1u
* INP's half feeds the mirror's diode side.
XMINP foldd INP tail VDDA sg13_hv_pmos w=96u l=1u ng=8
XMINN foldo INN tail VDDA sg13_hv_pmos w=96u l=1u ng=8

* folding sinks, gm/ID 5, L 8u
* Low gm/ID keeps their noise under the pair's.
XMSINKD foldd VBN VSS VSS sg13_hv_nmos w=16u l=8u ng=4
XMSINKO foldo VBN VSS VSS sg13_hv_nmos w=16u l=8u ng=4

* NMOS cascodes, gm/ID 12, L 0.7u
XMCASND mird VBNC foldd VSS sg13_hv_nmos w=6u l=0.7u ng=1
XMCASNO OUT VBNC foldo VSS sg13_hv_nmos w=6u l=0.7u ng=1

* PMOS cascodes, gm/ID 10, L 0.7u
XMCASPD mird VBPC mirs VDDA sg13_hv_pmos w=14u l=0.7u ng=2
XMCASPO OUT VBPC outs VDDA sg13_hv_pmos w=14u l=0.7u ng=2

* mirror load, gm/ID 6, L 1u
XMLOADD mirs mird VDDA VDDA sg13_hv_pmos w=6u l=1u ng=4
XMLOADO outs mird VDDA VDDA sg13_hv_pmos w=6u l=1u ng=4

* dummies
* The pair's inner dummies share the end units' sources.
XMDUMPAIR tail VDDA VDDA VDDA sg13_hv_pmos w=24u l=1u ng=2
XMDUMPAIRO VDDA VDDA VDDA VDDA sg13_hv_pmos w=24u l=1u ng=2
XMDUMLOAD VDDA VDDA VDDA VDDA sg13_hv_pmos w=6u l=1u ng=4
XMDUMSINK VSS VSS VSS VSS sg13_hv_nmos w=32u l=8u ng=8
.ends
