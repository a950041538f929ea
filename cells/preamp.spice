* Kersamp column preamplifier

* Junction areas of fingered devices follow the PDK's own formula for ng fingers (shared inner drains).
.subckt preamp_ota inp inn out ib vdd vss

* input pair and tail
XM1 x1 inp tail vss sg13_hv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ 10 uA at gm/Id near 13, large gate for low 1/f noise
XM2 x2 inn tail vss sg13_hv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ matches M1
XM5 tail ib vss vss sg13_hv_nmos w=36u l=2u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u $ 9 times M10, 22.5 uA of which 2.5 uA is the M14 branch

* NMOS cascodes
XM3 m1 vcn x1 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ gm/Id near 12, L = 1 um for gm*ro above 100
XM4 out vcn x2 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ matches M3

* low-voltage cascode mirror
XM6 m1 vcp y1 vdd sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ short, keeps the mirror pole far above the GBW
XM7 out vcp y2 vdd sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ matches M6
XM8 y1 m1 vdd vdd sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ gm/Id near 9 for lower noise than the input pair's
XM9 y2 m1 vdd vdd sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ matches M8

* bias input
XM10 ib ib vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2.5 uA in, same density as M5

* PMOS cascode bias
XM11 vcp ib vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copy of M10
XM12 vcp vcp y12 vdd sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ M6 at a quarter of its current
XM13 y12 vcp vdd vdd sg13_hv_pmos w=1u l=1.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ triode, its drop (about 0.28 V) sets the source-drain of M8 and M9

* NMOS cascode bias
* The M16 and M17 stack returns into the tail, so the input pair keeps the M17 drop
* (about 0.35 V) as its drain-source voltage at every corner.
XM14 y14 vcp vdd vdd sg13_hv_pmos w=1u l=1.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ replica of M13
XM15 vcn vcp y14 vdd sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ replica of M12, sources 2.5 uA
XM16 vcn vcn x16 vss sg13_hv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ M3 at a quarter of its current
XM17 x16 vcn tail vss sg13_hv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow and long, triode drop near 0.35 V

* output load
XCc out vss cap_cmim w=18.2u l=18.2u $ one 0.5 pF unit, brings the GBW with C1 to 16 to 20 MHz
.ends preamp_ota

.subckt preamp col pre vref clamp clamp_b ib vdd vss
Xota vref inn pre ib vdd vss preamp_ota
Xnet col inn pre clamp clamp_b vdd vss preamp_network
.ends preamp

.subckt preamp_network col inn pre clamp clamp_b vdd vss

* gain of two, top plates on inn
XCin1 inn col cap_cmim w=18.2u l=18.2u $ 0.5 pF unit
XCin2 inn col cap_cmim w=18.2u l=18.2u $ 0.5 pF unit
XCf inn pre cap_cmim w=18.2u l=18.2u $ 0.5 pF unit

* clamp
XMcn inn clamp pre vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small for little charge at release, a few kohm is enough
XMcp inn clamp_b pre vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small for little charge at release
.ends preamp_network
