Kersamp pixel noise: follower and column load on the column line, with a floating or a driven gate
.lib cornerMOShv.lib mos_tt
.include ../cells/pixel_sf.spice
.include ../cells/column_load.spice
.include fd_model.spice
* Runs by hand in benches/ with the kit's .spiceinit. The noise bench puts the corner's models
* and cells in place of the .lib and ../cells lines.

* floating = 1 keeps the FD model's own gate, 0 holds the gate at the reset level through 10 ohm
.param vdd=3.3 floating=1

* supplies
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Vref_src vref_src 0 1.2
Rref vref_src vref 100
Cref vref 0 10p

* FD and pixel
.if (floating == 1)
Xfd fd rst tx vdd fd_model_dc
Vrst rst 0 0
Vtx tx 0 0
.else
Vfd fd_src 0 {vdd - 0.5}
Rfd fd_src fd 10 noisy=0
.endif
Iin 0 fd dc 0 ac 1
Vsel sel_src 0 {vdd}
Rsel sel_src sel 1k
Xpix fd sel col vdd 0 pixel_sf
Xload col ib_col 0 column_load
Cw_col col 0 0.5p $ estimated wire, column line

* column sink bias and the preamp's 1 pF input
Ibias vdd ib_col 2u
Rbias_par vdd ib_col 1g
Cin col vref 1p

.control
set psd_file = noise_pixel_psd.txt

* The default gmin (1e-12 S) outweighs every 1e15 ohm path and pulls those nodes to 0 V
* after the first analysis, so gmin is set far below it.
option gmin=1e-20
set sqrnoise
set wr_singlescale
set wr_vecnames
noise v(col) iin dec 40 1 10g 1
setplot noise1

* follower, its white generators, the column load and the select switch
let sf_total = onoise_n.xpix.xm_sf.nsg13_hv_nmos
let sf_white = onoise_n.xpix.xm_sf.nsg13_hv_nmos_idid + onoise_n.xpix.xm_sf.nsg13_hv_nmos_ididedge
let sf_white = sf_white + onoise_n.xpix.xm_sf.nsg13_hv_nmos_ibd + onoise_n.xpix.xm_sf.nsg13_hv_nmos_ibs
let sf_white = sf_white + onoise_n.xpix.xm_sf.nsg13_hv_nmos_igd + onoise_n.xpix.xm_sf.nsg13_hv_nmos_igig
let sf_white = sf_white + onoise_n.xpix.xm_sf.nsg13_hv_nmos_igs + onoise_n.xpix.xm_sf.nsg13_hv_nmos_rbulk
let sf_white = sf_white + onoise_n.xpix.xm_sf.nsg13_hv_nmos_rdrain + onoise_n.xpix.xm_sf.nsg13_hv_nmos_rgate
let sf_white = sf_white + onoise_n.xpix.xm_sf.nsg13_hv_nmos_rjund + onoise_n.xpix.xm_sf.nsg13_hv_nmos_rjuns
let sf_white = sf_white + onoise_n.xpix.xm_sf.nsg13_hv_nmos_rsource + onoise_n.xpix.xm_sf.nsg13_hv_nmos_rwell
let load_total = onoise_n.xload.xm_in_b.nsg13_hv_nmos + onoise_n.xload.xm_in_t.nsg13_hv_nmos
let load_total = load_total + onoise_n.xload.xm_out_b.nsg13_hv_nmos + onoise_n.xload.xm_out_t.nsg13_hv_nmos
let sel_total = onoise_n.xpix.xm_sel.nsg13_hv_nmos
wrdata $psd_file onoise_spectrum sf_total sf_white load_total sel_total

* follower gain and FD capacitance at 1 kHz
ac lin 1 1000 1000
let sf_gain = mag(v(col) / v(fd))
let fd_cap = 1 / (2 * pi * 1000 * mag(v(fd)))
echo "sf_gain = $&sf_gain"
echo "fd_cap = $&fd_cap"

op
echo "fd_v = $&v(fd)"
echo "col_v = $&v(col)"
.endc
.end
