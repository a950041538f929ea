Phase drivers for phi_1, phi_1d, phi_2 and phi_2d over two sample slots

.param clock = 15.625n
.param slot = {32 * clock}
.param t0 = 100n
.param edge = 0.2n

* Supplies
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 1
Vvddl vddl_src 0 {vddl}
Rvddl vddl_src vddl 1

* Sequencer timing at vddl level, clock index k within a 32-clock slot
Vphi_1 phi_1_src 0 PULSE(0 {vddl} {t0 + 1 * clock} {edge} {edge} {13 * clock - edge} {slot})
Vphi_1d phi_1d_src 0 PULSE(0 {vddl} {t0 + 1 * clock} {edge} {edge} {14 * clock - edge} {slot})
Vphi_2 phi_2_src 0 PULSE(0 {vddl} {t0 + 17 * clock} {edge} {edge} {13 * clock - edge} {slot})
Vphi_2d phi_2d_src 0 PULSE(0 {vddl} {t0 + 17 * clock} {edge} {edge} {14 * clock - edge} {slot})
Rphi_1 phi_1_src phi_1_in 1k
Rphi_1d phi_1d_src phi_1d_in 1k
Rphi_2 phi_2_src phi_2_in 1k
Rphi_2d phi_2d_src phi_2d_in 1k

* The drivers as the channel has them: phi_1d drives transmission gates, the others lone NMOS switches
Xphi_1 phi_1_in phi_1 vddl vdd 0 phase_driver_n
Xphi_1d phi_1d_in phi_1d phi_1d_b vddl vdd 0 phase_driver
Xphi_2 phi_2_in phi_2 vddl vdd 0 phase_driver_n
Xphi_2d phi_2d_in phi_2d vddl vdd 0 phase_driver_n

* Gate loads of the int_core switches with wiring, kept at the estimates of the first transmission-gate network
Cphi_1 phi_1 0 0.15p
Cphi_1d phi_1d 0 0.15p
Cphi_1d_b phi_1d_b 0 0.15p
Cphi_2 phi_2 0 0.4p
Cphi_2d phi_2d 0 0.15p

.include ../cells/phase_driver.spice
.include ../cells/phase_driver_n.spice

.control
save v(vdd) v(vddl) v(phi_2_in) v(phi_1d_in) v(phi_1) v(phi_1d) v(phi_1d_b) v(phi_2) v(phi_2d)
+ i(Vvdd) i(Vvddl)
tran 0.5n 1250n

let half = 0.5 * v(vdd)[0]
let half_l = 0.5 * v(vddl)[0]
let low_10 = 0.1 * v(vdd)[0]
let high_90 = 0.9 * v(vdd)[0]

* Edges of every phase in both slots, at vdd/2
meas tran p1_r1 when v(phi_1)=half rise=1
meas tran p1_r2 when v(phi_1)=half rise=2
meas tran p1_f1 when v(phi_1)=half fall=1
meas tran p1_f2 when v(phi_1)=half fall=2
meas tran p1d_r1 when v(phi_1d)=half rise=1
meas tran p1d_r2 when v(phi_1d)=half rise=2
meas tran p1d_f1 when v(phi_1d)=half fall=1
meas tran p1d_f2 when v(phi_1d)=half fall=2
meas tran p2_r1 when v(phi_2)=half rise=1
meas tran p2_r2 when v(phi_2)=half rise=2
meas tran p2_f1 when v(phi_2)=half fall=1
meas tran p2_f2 when v(phi_2)=half fall=2
meas tran p2d_r1 when v(phi_2d)=half rise=1
meas tran p2d_r2 when v(phi_2d)=half rise=2
meas tran p2d_f1 when v(phi_2d)=half fall=1
meas tran p2d_f2 when v(phi_2d)=half fall=2

* phi_1d's complement: the phase turns on with a falling _b
meas tran p1db_f1 when v(phi_1d_b)=half fall=1
meas tran p1db_f2 when v(phi_1d_b)=half fall=2
meas tran p1db_r1 when v(phi_1d_b)=half rise=1
meas tran p1db_r2 when v(phi_1d_b)=half rise=2

* Driver input edges and output slew of the heaviest phase, and of phi_1d's complement
meas tran in_r1 when v(phi_1d_in)=half_l rise=1
meas tran in_f1 when v(phi_1d_in)=half_l fall=1
meas tran edge_rise trig v(phi_2) val=low_10 rise=1 targ v(phi_2) val=high_90 rise=1
meas tran edge_fall trig v(phi_2) val=high_90 fall=1 targ v(phi_2) val=low_10 fall=1
meas tran edge_b_rise trig v(phi_1d_b) val=low_10 rise=1 targ v(phi_1d_b) val=high_90 rise=1
meas tran edge_b_fall trig v(phi_1d_b) val=high_90 fall=1 targ v(phi_1d_b) val=low_10 fall=1

* Supply current once every edge has settled
meas tran idle_vdd avg i(Vvdd) from=1150n to=1250n
meas tran idle_vddl avg i(Vvddl) from=1150n to=1250n

* Fall-to-rise gaps between non-overlapping phases, on out and on phi_1d's out_b
let gap_1d_2_s1 = (p2_r1 - p1d_f1) * 1e9
let gap_1d_2_s2 = (p2_r2 - p1d_f2) * 1e9
let gap_1_2_s1 = (p2_r1 - p1_f1) * 1e9
let gap_1_2_s2 = (p2_r2 - p1_f2) * 1e9
let gap_2d_1 = (p1_r2 - p2d_f1) * 1e9
let gap_2_1 = (p1_r2 - p2_f1) * 1e9
let gap_2d_1d = (p1d_r2 - p2d_f1) * 1e9
let gap_2_1d = (p1d_r2 - p2_f1) * 1e9
let gap_b_1d_2_s1 = (p2_r1 - p1db_r1) * 1e9
let gap_b_1d_2_s2 = (p2_r2 - p1db_r2) * 1e9
let gap_b_2d_1d = (p1db_f2 - p2d_f1) * 1e9
let gap_b_2_1d = (p1db_f2 - p2_f1) * 1e9
echo "gap_ns = $&gap_1d_2_s1"
echo "gap_ns = $&gap_1d_2_s2"
echo "gap_ns = $&gap_1_2_s1"
echo "gap_ns = $&gap_1_2_s2"
echo "gap_ns = $&gap_2d_1"
echo "gap_ns = $&gap_2_1"
echo "gap_ns = $&gap_2d_1d"
echo "gap_ns = $&gap_2_1d"
echo "gap_ns = $&gap_b_1d_2_s1"
echo "gap_ns = $&gap_b_1d_2_s2"
echo "gap_ns = $&gap_b_2d_1d"
echo "gap_ns = $&gap_b_2_1d"

* phi falls ahead of phi_d, and phi_1 ahead of the rise of phi_1d's complement
let dfall_1_s1 = (p1d_f1 - p1_f1) * 1e9
let dfall_1_s2 = (p1d_f2 - p1_f2) * 1e9
let dfall_2_s1 = (p2d_f1 - p2_f1) * 1e9
let dfall_2_s2 = (p2d_f2 - p2_f2) * 1e9
let dfall_b_1_s1 = (p1db_r1 - p1_f1) * 1e9
let dfall_b_1_s2 = (p1db_r2 - p1_f2) * 1e9
echo "dfall_ns = $&dfall_1_s1"
echo "dfall_ns = $&dfall_1_s2"
echo "dfall_ns = $&dfall_2_s1"
echo "dfall_ns = $&dfall_2_s2"
echo "dfall_ns = $&dfall_b_1_s1"
echo "dfall_ns = $&dfall_b_1_s2"

* phi_1d driver alone, for information
let delay_rise = (p1d_r1 - in_r1) * 1e9
let delay_fall = (p1d_f1 - in_f1) * 1e9
let skew_on = (p1d_r1 - p1db_f1) * 1e9
let skew_off = (p1db_r1 - p1d_f1) * 1e9
let edge_rise_ns = edge_rise * 1e9
let edge_fall_ns = edge_fall * 1e9
let edge_b_rise_ns = edge_b_rise * 1e9
let edge_b_fall_ns = edge_b_fall * 1e9
let idle_ua = -(idle_vdd + idle_vddl) * 1e6
echo "delay_ns = $&delay_rise"
echo "delay_ns = $&delay_fall"
echo "skew_on_ns = $&skew_on"
echo "skew_off_ns = $&skew_off"
echo "edge_rise_ns = $&edge_rise_ns"
echo "edge_fall_ns = $&edge_fall_ns"
echo "edge_b_rise_ns = $&edge_b_rise_ns"
echo "edge_b_fall_ns = $&edge_b_fall_ns"
echo "idle_ua = $&idle_ua"
rusage time
.endc

.end
