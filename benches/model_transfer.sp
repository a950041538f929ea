Kersamp model parameters, transfer phase: integrator OTA and the C2 bank at one code
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/bias_gen.spice
.include ../cells/int_core.spice
.include ../cells/hold.spice
* Runs by hand in benches/ with the kit's .spiceinit. The model bench puts the corner's models
* and cells in place of the .lib and ../cells lines.

* code is the C2 code of the M under study (7 for M = 64)
.param vdd=3.3 code=7

* supplies, reference and IBIAS
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Vref_src vref_src 0 1.2
Rref vref_src vref 100
Cref vref 0 10p
Ibias vdd ibias 5u
Rbias_par vdd ibias 1g
Xbias ibias ib_col ib_pre ib_int vdd 0 bias_gen
Vcol_sink ib_col 0 0
Vpre_sink ib_pre 0 0

* preamp output level
Vpre pre_src 0 1.2
Rpre pre_src pre 1k

* phases through 1 kohm: phi_2 and phi_2d closed, the C2 code on its bits
Vphi_r phi_r_src 0 0
Rphi_r phi_r_src phi_r 1k
Vphi_1 phi_1_src 0 0
Rphi_1 phi_1_src phi_1 1k
Vphi_1d phi_1d_src 0 0
Rphi_1d phi_1d_src phi_1d 1k
Vphi_1d_b phi_1d_b_src 0 {vdd}
Rphi_1d_b phi_1d_b_src phi_1d_b 1k
Vphi_2 phi_2_src 0 {vdd}
Rphi_2 phi_2_src phi_2 1k
Vphi_2d phi_2d_src 0 {vdd}
Rphi_2d phi_2d_src phi_2d 1k
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)} bit3={floor(code/8) - 2*floor(code/16)}
Vc2_0 c2_0_src 0 {vdd*bit0}
Rc2_0 c2_0_src c2_0 1k
Vc2_0_b c2_0_b_src 0 {vdd*(1-bit0)}
Rc2_0_b c2_0_b_src c2_0_b 1k
Vc2_1 c2_1_src 0 {vdd*bit1}
Rc2_1 c2_1_src c2_1 1k
Vc2_1_b c2_1_b_src 0 {vdd*(1-bit1)}
Rc2_1_b c2_1_b_src c2_1_b 1k
Vc2_2 c2_2_src 0 {vdd*bit2}
Rc2_2 c2_2_src c2_2 1k
Vc2_2_b c2_2_b_src 0 {vdd*(1-bit2)}
Rc2_2_b c2_2_b_src c2_2_b 1k
Vc2_3 c2_3_src 0 {vdd*bit3}
Rc2_3 c2_3_src c2_3 1k
Vc2_3_b c2_3_b_src 0 {vdd*(1-bit3)}
Rc2_3_b c2_3_b_src c2_3_b 1k

* integrator, loaded by the hold with both holds open
Xint pre out vref phi_r phi_1 phi_1d phi_1d_b phi_2 phi_2d
+ c2_0 c2_0_b c2_1 c2_1_b c2_2 c2_2_b c2_3 c2_3_b ib_int vdd 0 int_core
* An inductor across C2 is the DC path of the open reset switch: a short at DC, noiseless.
Lc2_path out xint.vg 1e16
Cw_out out 0 30f $ estimated wire, int_core to hold
Vhold_rst hold_rst 0 0
Vhold_rst_b hold_rst_b 0 {vdd}
Vhold_sig hold_sig 0 0
Vhold_sig_b hold_sig_b 0 {vdd}
Xhold out vh_rst vh_sig hold_rst hold_rst_b hold_sig hold_sig_b vdd 0 hold
* the open holds' DC paths, inductors as above
Lvh_rst vh_rst out 1e16
Lvh_sig vh_sig out 1e16
* test current into the summing node for the open-loop gain
Iin 0 xint.vg dc 0 ac 1

* one capacitor unit, measured at the corner
Vunit unit 0 dc 0 ac 1
XCunit unit 0 cap_cmim w=18.2u l=18.2u

.control
option gmin=1e-20
set sqrnoise
set filetype=binary

* the input device on vg, by its schematic name; the extraction names it otherwise
set int_input = xint.xota.xm2
op
let gm_int = @n.{$int_input}.nsg13_hv_nmos[gm]
* PSP's cgg leaves out the overlap capacitances cgsol and cgdol
let cgg_int = @n.{$int_input}.nsg13_hv_nmos[cgg] + @n.{$int_input}.nsg13_hv_nmos[cgsol] + @n.{$int_input}.nsg13_hv_nmos[cgdol]
echo "gm_int = $&gm_int"
echo "cgg_int = $&cgg_int"
echo "out_v = $&v(out)"
echo "vref_v = $&v(vref)"

ac lin 1 1k 1k
let a_int = mag(v(out) / v(xint.vg))
let c_unit = mag(i(vunit)) / (2 * pi * 1k)
echo "a_int = $&a_int"
echo "c_unit = $&c_unit"

noise v(xint.vg, vref) iin dec 20 1 100meg 1
setplot noise1
write transfer_summing.raw
.endc
.end
