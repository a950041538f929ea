Kersamp channel noise, sampling phase: pixel, preamp with the clamp open and C1 sampling pre
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/pixel_sf.spice
.include ../cells/column_load.spice
.include ../cells/bias_gen.spice
.include ../cells/preamp.spice
.include ../cells/int_core.spice
.include fd_model.spice
* Runs by hand in benches/ with the kit's .spiceinit. The noise bench puts the corner's models
* and cells in place of the .lib and ../cells lines.

* A phase parameter of 1 closes that phase's switches. The C2 code is 7, that of M = 64.
.param vdd=3.3 code=7
.param phi_r_on=0 phi_1_on=1 phi_1d_on=1 phi_2_on=0 phi_2d_on=0
.func bit(value, k) {floor(value / 2**k) - 2 * floor(value / 2**(k + 1))}

* supplies
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Vref_src vref_src 0 1.2
Rref vref_src vref 100
Cref vref 0 10p

* pixel on the column line
Xfd fd rst tx vdd fd_model_dc
Vrst rst 0 0
Vtx tx 0 0
Iin 0 fd dc 0 ac 1
Vsel sel_src 0 {vdd}
Rsel sel_src sel 1k
Xpix fd sel col vdd 0 pixel_sf
Xload col ib_col 0 column_load
Cw_col col 0 0.5p $ estimated wire, column line

* bias
Ibias vdd ibias 5u
Rbias_par vdd ibias 1g
Xbias ibias ib_col ib_pre ib_int vdd 0 bias_gen

* preamp, clamp open
Vclamp clamp_src 0 0
Rclamp clamp_src clamp 1k
Vclamp_b clamp_b_src 0 {vdd}
Rclamp_b clamp_b_src clamp_b 1k
Xpre col pre vref clamp clamp_b ib_pre vdd 0 preamp
* Operating-point paths across Cf and C2 for the open-loop phases. Bench elements reach nodes
* inside the cells by their flattened names (xpre.inn, xint.vg). An inductor is a short at DC,
* noiseless, and 6e16 ohm at 1 Hz. 1e15 ohm resistors left the operating point wrong
* (preamp output at the rail, FD at 0.2 V) because their currents are below gmin and abstol.
Lcf_path pre xpre.inn 1e16
Cw_pre pre 0 30f $ estimated wire, preamp to int_core

* phases and C2 code bits through 1 kohm; phi_1d drives a transmission gate and has its complement
Vphi_r phi_r_src 0 {phi_r_on * vdd}
Rphi_r phi_r_src phi_r 1k
Vphi_1 phi_1_src 0 {phi_1_on * vdd}
Rphi_1 phi_1_src phi_1 1k
Vphi_1d phi_1d_src 0 {phi_1d_on * vdd}
Rphi_1d phi_1d_src phi_1d 1k
Vphi_1d_b phi_1d_b_src 0 {(1 - phi_1d_on) * vdd}
Rphi_1d_b phi_1d_b_src phi_1d_b 1k
Vphi_2 phi_2_src 0 {phi_2_on * vdd}
Rphi_2 phi_2_src phi_2 1k
Vphi_2d phi_2d_src 0 {phi_2d_on * vdd}
Rphi_2d phi_2d_src phi_2d 1k
Vc2_0 c2_0_src 0 {bit(code, 0) * vdd}
Rc2_0 c2_0_src c2_0 1k
Vc2_0_b c2_0_b_src 0 {(1 - bit(code, 0)) * vdd}
Rc2_0_b c2_0_b_src c2_0_b 1k
Vc2_1 c2_1_src 0 {bit(code, 1) * vdd}
Rc2_1 c2_1_src c2_1 1k
Vc2_1_b c2_1_b_src 0 {(1 - bit(code, 1)) * vdd}
Rc2_1_b c2_1_b_src c2_1_b 1k
Vc2_2 c2_2_src 0 {bit(code, 2) * vdd}
Rc2_2 c2_2_src c2_2 1k
Vc2_2_b c2_2_b_src 0 {(1 - bit(code, 2)) * vdd}
Rc2_2_b c2_2_b_src c2_2_b 1k
Vc2_3 c2_3_src 0 {bit(code, 3) * vdd}
Rc2_3 c2_3_src c2_3 1k
Vc2_3_b c2_3_b_src 0 {(1 - bit(code, 3)) * vdd}
Rc2_3_b c2_3_b_src c2_3_b 1k

* integrator core
Xint pre out vref phi_r phi_1 phi_1d phi_1d_b phi_2 phi_2d c2_0 c2_0_b c2_1 c2_1_b c2_2 c2_2_b c2_3 c2_3_b ib_int vdd 0 int_core
Lc2_path out xint.vg 1e16
Cw_out out 0 30f $ estimated wire, int_core to hold

.control
* C1's plates are xint.xnet_c1l and xint.xnet_c1r in the extracted core
set c1_left = xint.xnet.c1l
set c1_right = xint.xnet.c1r
set psd_file = noise_sampling_psd.txt
set raw_file = noise_sampling.raw
set write_raw = 0

* The default gmin (1e-12 S) outweighs every 1e15 ohm path and pulls those nodes to 0 V
* after the first analysis, so gmin is set far below it.
option gmin=1e-20
set sqrnoise
set wr_singlescale
set wr_vecnames
noise v($c1_left, $c1_right) iin dec 40 1 10g 1
setplot noise1
wrdata $psd_file onoise_spectrum

* every device and generator of the noise plot
if $write_raw
  set filetype=binary
  write $raw_file
end

* gains from the gate at 1 kHz
ac lin 1 1000 1000
let channel_gain = mag((v($c1_left) - v($c1_right)) / v(fd))
echo "channel_gain = $&channel_gain"
let sf_gain = mag(v(col) / v(fd))
echo "sf_gain = $&sf_gain"

op
echo "fd_v = $&v(fd)"
echo "col_v = $&v(col)"
echo "pre_v = $&v(pre)"
echo "out_v = $&v(out)"
echo "vref_v = $&v(vref)"
.endc
.end
