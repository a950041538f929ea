Kersamp channel noise, transfer phase: int_core alone, with pre held at vref
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/bias_gen.spice
.include ../cells/int_core.spice
* Runs by hand in benches/ with the kit's .spiceinit. The noise bench puts the corner's models
* and cells in place of the .lib and ../cells lines.

* C1 carries away C1 times its end-of-transfer voltage each cycle, so that voltage is the
* error of every transfer in volts across C1: integrator OTA noise and the transfer switches.
* A phase parameter of 1 closes that phase's switches. The C2 code is 7, that of M = 64.
.param vdd=3.3 code=7
.param phi_r_on=0 phi_1_on=0 phi_1d_on=0 phi_2_on=1 phi_2d_on=1
.func bit(value, k) {floor(value / 2**k) - 2 * floor(value / 2**(k + 1))}

* supplies
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Vref_src vref_src 0 1.2
Rref vref_src vref 100
Cref vref 0 10p

* bias, the column and preamp outputs held at 0 V in place of their diodes
Ibias vdd ibias 5u
Rbias_par vdd ibias 1g
Xbias ibias ib_col ib_pre ib_int vdd 0 bias_gen
Vcol_diode ib_col 0 0
Vpre_diode ib_pre 0 0

* pre held at 1.2 V through 1 kohm, with the noise input
Vpre pre_src 0 1.2
Rpre pre_src pre 1k
Iin 0 pre dc 0 ac 1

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

* integrator core, with a noiseless DC path across C2 as in noise_sampling.sp
Xint pre out vref phi_r phi_1 phi_1d phi_1d_b phi_2 phi_2d c2_0 c2_0_b c2_1 c2_1_b c2_2 c2_2_b c2_3 c2_3_b ib_int vdd 0 int_core
Lc2_path out xint.vg 1e16
Cw_out out 0 30f $ estimated wire, int_core to hold

.control
* C1's plates are xint.xnet_c1l and xint.xnet_c1r in the extracted core
set c1_left = xint.xnet.c1l
set c1_right = xint.xnet.c1r
set psd_file = noise_transfer_psd.txt
set raw_file = noise_transfer.raw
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

ac lin 1 1000 1000
op
echo "out_v = $&v(out)"
echo "vref_v = $&v(vref)"
.endc
.end
