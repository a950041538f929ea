* Kersamp integrator core: integrator OTA, C1 sampling network and the C2 bank

.subckt int_core pre out vref phi_r phi_1 phi_1d phi_1d_b phi_2 phi_2d
+ c2_0 c2_0_b c2_1 c2_1_b c2_2 c2_2_b c2_3 c2_3_b ib vdd vss
Xota vref vg out ib vdd vss integrator_ota
Xnet pre out vref vg phi_r phi_1 phi_1d phi_1d_b phi_2 phi_2d
+ c2_0 c2_0_b c2_1 c2_1_b c2_2 c2_2_b c2_3 c2_3_b vdd vss sc_network
.ends int_core

.subckt sc_network pre out vref vg phi_r phi_1 phi_1d phi_1d_b phi_2 phi_2d
+ c2_0 c2_0_b c2_1 c2_1_b c2_2 c2_2_b c2_3 c2_3_b vdd vss

* C1 with bottom-plate sampling
* The vg-side plate is released first (phi_1, phi_2) so that the input switch injects no signal-dependent charge.
* Every switch whose nodes sit at vref while it conducts is a lone NMOS. Only the switches to pre and out,
* which move with the signal, are transmission gates.
XC1 c1r c1l cap_cmim w=18.2u l=18.2u $ unit C1 = 0.5 pF, top plate on the vg side
Xs1 c1r vref phi_1 vss sc_n
Xs1d c1l pre phi_1d phi_1d_b vdd vss sc_tg
Xs2 c1r vg phi_2 vss sc_n
Xs2d c1l vref phi_2d vss sc_n

* integrator reset, closed only while out sits at vg
Xsr vg out phi_r vss sc_n

* C2 base unit, always in
XC2_base vg out cap_cmim w=18.2u l=18.2u $ base unit, C2 = (1 + code) C1

* C2 groups of 1, 2, 4 and 8 units, parked at vref when not selected
Xg1 vg out vref c2_0 c2_0_b vdd vss c2_group1
Xg2 vg out vref c2_1 c2_1_b vdd vss c2_group2
Xg4 vg out vref c2_2 c2_2_b vdd vss c2_group4
Xg8 vg out vref c2_3 c2_3_b vdd vss c2_group8

.ends sc_network

* One C2 group: both plates switch between the bank (vg, out) and vref
.subckt c2_group1 vg out vref sel sel_b vdd vss
XC_u0 ga gb cap_cmim w=18.2u l=18.2u $ unit
Xa ga vg sel vss sc_n
Xb gb out sel sel_b vdd vss sc_tg
Xpa ga vref sel_b vss sc_n
Xpb gb vref sel_b vss sc_n
.ends c2_group1

.subckt c2_group2 vg out vref sel sel_b vdd vss
XC_u0 ga gb cap_cmim w=18.2u l=18.2u $ unit
XC_u1 ga gb cap_cmim w=18.2u l=18.2u $ unit
Xa ga vg sel vss sc_n_x2
Xb gb out sel sel_b vdd vss sc_tg_x2
Xpa ga vref sel_b vss sc_n
Xpb gb vref sel_b vss sc_n
.ends c2_group2

.subckt c2_group4 vg out vref sel sel_b vdd vss
XC_u0 ga gb cap_cmim w=18.2u l=18.2u $ unit
XC_u1 ga gb cap_cmim w=18.2u l=18.2u $ unit
XC_u2 ga gb cap_cmim w=18.2u l=18.2u $ unit
XC_u3 ga gb cap_cmim w=18.2u l=18.2u $ unit
Xa ga vg sel vss sc_n_x4
Xb gb out sel sel_b vdd vss sc_tg_x4
Xpa ga vref sel_b vss sc_n
Xpb gb vref sel_b vss sc_n
.ends c2_group4

.subckt c2_group8 vg out vref sel sel_b vdd vss
XC_u0 ga gb cap_cmim w=18.2u l=18.2u $ unit
XC_u1 ga gb cap_cmim w=18.2u l=18.2u $ unit
XC_u2 ga gb cap_cmim w=18.2u l=18.2u $ unit
XC_u3 ga gb cap_cmim w=18.2u l=18.2u $ unit
XC_u4 ga gb cap_cmim w=18.2u l=18.2u $ unit
XC_u5 ga gb cap_cmim w=18.2u l=18.2u $ unit
XC_u6 ga gb cap_cmim w=18.2u l=18.2u $ unit
XC_u7 ga gb cap_cmim w=18.2u l=18.2u $ unit
Xa ga vg sel vss sc_n_x4
Xb gb out sel sel_b vdd vss sc_tg_x4
Xpa ga vref sel_b vss sc_n
Xpb gb vref sel_b vss sc_n
.ends c2_group8

* Switches
.subckt sc_n a b en vss
XM_n a en b vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the TG's n, which carries most of a TG's current at vref
.ends sc_n

.subckt sc_n_x2 a b en vss
XM_n a en b vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice sc_n for two units
.ends sc_n_x2

.subckt sc_n_x4 a b en vss
XM_n a en b vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ four and eight units share one size, as sc_tg_x4
.ends sc_n_x4

.subckt sc_tg a b en en_b vdd vss
XM_n a en b vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum L, about 2.4 kohm with p at 1.2 V
XM_p a en_b b vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ keeps ron flat up to 2.5 V
.ends sc_tg

.subckt sc_tg_x2 a b en en_b vdd vss
XM_n a en b vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the unit switch for two units
XM_p a en_b b vdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the unit switch
.ends sc_tg_x2

.subckt sc_tg_x4 a b en en_b vdd vss
XM_n a en b vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four and eight units share one size, 5 ns with 4 pF
XM_p a en_b b vdd sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ four times the unit switch
.ends sc_tg_x4

* Integrator OTA: telescopic cascode with its own cascode-bias generator
.subckt integrator_ota inp inn out ib vdd vss

* input pair and tail
XM1 x1 inp tail vss sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 15 uA at gm/Id near 16, low Vgs leaves the tail 0.35 V at ss_cold
XM2 x2 inn tail vss sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ matches M1
XM5 tail ib vss vss sg13_hv_nmos w=52u l=2u ng=8 as=11.83p ad=9.88p ps=68.64u pd=55.04u $ 13 times M10, 32.5 uA of which 2.5 uA is the M14 branch

* NMOS cascodes
XM3 m1 vcn x1 vss sg13_hv_nmos w=28u l=1u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u $ gm/Id near 15 for a small saturation voltage, L = 1 um for gm*ro above 100
XM4 out vcn x2 vss sg13_hv_nmos w=28u l=1u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u $ matches M3

* low-voltage cascode mirror
XM6 m1 vcp y1 vdd sg13_hv_pmos w=48u l=0.5u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u $ wide for 0.13 V saturation voltage at the top of the swing
XM7 out vcp y2 vdd sg13_hv_pmos w=48u l=0.5u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u $ matches M6
XM8 y1 m1 vdd vdd sg13_hv_pmos w=48u l=0.5u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u $ gm/Id near 15, saturated at 0.26 V source-drain
XM9 y2 m1 vdd vdd sg13_hv_pmos w=48u l=0.5u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u $ matches M8

* bias input
XM10 ib ib vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2.5 uA in, same density as M5

* PMOS cascode bias
XM11 vcp ib vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copy of M10
XM12 vcp vcp y12 vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ M6 at a sixth of its current
XM13 y12 vcp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ triode, its drop (0.26 to 0.29 V) sets the source-drain of M8 and M9

* NMOS cascode bias
* The M16 and M17 stack returns into the tail, so the input pair keeps the M17 drop
* (about 0.3 V) as its drain-source voltage at every corner.
XM14 y14 vcp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ replica of M13
XM15 vcn vcp y14 vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ replica of M12, sources 2.5 uA
XM16 vcn vcn x16 vss sg13_hv_nmos w=4.7u l=1u ng=1 as=1.598p ad=1.598p ps=10.08u pd=10.08u $ M3 at a sixth of its current
XM17 x16 vcn tail vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow and long, triode drop near 0.3 V

* output load
XCc out vss cap_cmim w=18.2u l=18.2u $ one 0.5 pF unit, keeps 70 degrees in reset and hold with no hold capacitor

.ends integrator_ota
