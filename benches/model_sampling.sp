Kersamp model parameters, sampling phase: follower, column load, bias generator and preamp
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/pixel_sf.spice
.include ../cells/column_load.spice
.include ../cells/bias_gen.spice
.include ../cells/preamp.spice
.include fd_model.spice
* Runs by hand in benches/ with the kit's .spiceinit. The model bench puts the corner's models
* and cells in place of the .lib and ../cells lines.

* rdrive 1e18 leaves the FD floating; the driven runs set it to 10 ohm
.param vdd=3.3 rdrive=1e18

* supplies, reference and IBIAS
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Vref_src vref_src 0 1.2
Rref vref_src vref 100
Cref vref 0 10p
Ibias vdd ibias 5u
Rbias_par vdd ibias 1g

* FD at its reset level, with a test current for the conversion gain
Xfd fd rst tx vdd fd_model_dc
Vrst rst 0 0
Vtx tx 0 0
Vfd fd_src 0 {vdd-0.5}
Rdrive fd_src fd {rdrive} noisy=0
Iin 0 fd dc 0 ac 1

* pixel, column and bias
Vsel sel_src 0 {vdd}
Rsel sel_src sel 1k
Xpix fd sel col vdd 0 pixel_sf
Xload col ib_col 0 column_load
Cw_col col 0 0.5p $ estimated wire, column line
Xbias ibias ib_col ib_pre ib_int vdd 0 bias_gen
Vint_sink ib_int 0 0

* preamp with the clamp open, loaded by C1 and its wire
Vclamp clamp_src 0 0
Rclamp clamp_src clamp 1k
Vclamp_b clamp_b_src 0 {vdd}
Rclamp_b clamp_b_src clamp_b 1k
Xpre col pre vref clamp clamp_b ib_pre vdd 0 preamp
* An inductor across Cf is the open clamp's DC path: a short at DC, noiseless, 6e16 ohm at 1 Hz.
Lcf_path pre xpre.inn 1e16
Cw_pre pre 0 30f $ estimated wire, preamp to int_core
XC1 pre vref cap_cmim w=18.2u l=18.2u $ C1, its far plate at vref while it samples

.control
* The default gmin (1e-12 S) outweighs every 1e15 ohm path and pulls those nodes to 0 V.
option gmin=1e-20
set sqrnoise
set filetype=binary

* the preamp's input devices on vref and inn, by their schematic names; the extraction names them otherwise
set pre_plus = xpre.xota.xm1
set pre_minus = xpre.xota.xm2
op
let gm_sf = @n.xpix.xm_sf.nsg13_hv_nmos[gm]
let gmb_sf = @n.xpix.xm_sf.nsg13_hv_nmos[gmb]
* PSP's cgs and cgg leave out the overlap capacitances cgsol and cgdol
let cgs_sf = @n.xpix.xm_sf.nsg13_hv_nmos[cgs] + @n.xpix.xm_sf.nsg13_hv_nmos[cgsol]
let id_sf = @n.xpix.xm_sf.nsg13_hv_nmos[ids]
let gm_cs = @n.xload.xm_out_b.nsg13_hv_nmos[gm]
let id_cs = @n.xload.xm_out_b.nsg13_hv_nmos[ids]
let gm_pre = @n.{$pre_plus}.nsg13_hv_nmos[gm]
let cgg_pre = @n.{$pre_minus}.nsg13_hv_nmos[cgg] + @n.{$pre_minus}.nsg13_hv_nmos[cgsol] + @n.{$pre_minus}.nsg13_hv_nmos[cgdol]
echo "gm_sf = $&gm_sf"
echo "gmb_sf = $&gmb_sf"
echo "cgs_sf = $&cgs_sf"
echo "id_sf = $&id_sf"
echo "gm_cs = $&gm_cs"
echo "id_cs = $&id_cs"
echo "gm_pre = $&gm_pre"
echo "cgg_pre = $&cgg_pre"
echo "fd_v = $&v(fd)"
echo "col_v = $&v(col)"
echo "pre_v = $&v(pre)"
echo "vref_v = $&v(vref)"

* gains at 1 kHz with the FD floating
ac lin 1 1k 1k
let a_sf = mag(v(col) / v(fd))
let c_fd = 1 / (2 * pi * 1k * mag(v(fd)))
let a_pre_closed = mag(v(pre) / v(col))
let a_pre = mag(v(pre) / (v(xpre.inn) - v(vref)))
echo "a_sf = $&a_sf"
echo "c_fd = $&c_fd"
echo "a_pre_closed = $&a_pre_closed"
echo "a_pre = $&a_pre"

* column noise with the FD floating, then driven, then at the preamp's summing node
noise v(col) iin dec 20 1 100meg 1
setplot noise1
write sampling_floating.raw
alterparam rdrive=10
reset
noise v(col) iin dec 20 1 100meg 1
setplot noise3
write sampling_driven.raw
noise v(xpre.inn, vref) iin dec 20 1 100meg 1
setplot noise5
write sampling_summing.raw
.endc
.end
