Kersamp OTA loop gain in every feedback phase
* python3 -m kersamp.stability_bench writes the corner and the cells, with the probed copies preamp_probed
* and int_core_probed, into the run folder and runs this deck there. To run it by hand at tt on the schematics:
*   python3 -m kersamp.stability_bench --write build/stability
*   cd build/stability && ngspice ../../benches/stability.sp
.include stability_corner.spice
.include stability_cells.spice

* supplies, reference and bias
Vsup vdd_s 0 {vdd}
Rsup vdd_s vdd 1
Vref vref_s 0 1.2
Rref vref_s vref 100
Cref vref 0 10p
Ib_pre 0 ib_pre_s 2.5u
Rb_pre ib_pre_s ib_pre 100k
Ib_int 0 ib_int_s 2.5u
Rb_int ib_int_s ib_int 100k

* phases as DC levels, with the complements that int_core's transmission gates take
* The first operating point is the reset state with the clamp closed, so that no node floats in it.
Vclamp clamp_s 0 {vdd}
Rclamp clamp_s clamp 1k
Vclamp_b clamp_b_s 0 0
Rclamp_b clamp_b_s clamp_b 1k
Vphi_r phi_r_s 0 {vdd}
Rphi_r phi_r_s phi_r 1k
Vphi_1 phi_1_s 0 {vdd}
Rphi_1 phi_1_s phi_1 1k
Vphi_1d phi_1d_s 0 {vdd}
Rphi_1d phi_1d_s phi_1d 1k
Vphi_1d_b phi_1d_b_s 0 0
Rphi_1d_b phi_1d_b_s phi_1d_b 1k
Vphi_2 phi_2_s 0 0
Rphi_2 phi_2_s phi_2 1k
Vphi_2d phi_2d_s 0 0
Rphi_2d phi_2d_s phi_2d 1k
Vhold_sig hold_sig_s 0 0
Rhold_sig hold_sig_s hold_sig 1k
Vhold_sig_b hold_sig_b_s 0 {vdd}
Rhold_sig_b hold_sig_b_s hold_sig_b 1k
Vhold_rst hold_rst_s 0 0
Rhold_rst hold_rst_s hold_rst 1k
Vhold_rst_b hold_rst_b_s 0 {vdd}
Rhold_rst_b hold_rst_b_s hold_rst_b 1k
Vc2_0 c2_0_s 0 0
Rc2_0 c2_0_s c2_0 1k
Vc2_0_b c2_0_b_s 0 {vdd}
Rc2_0_b c2_0_b_s c2_0_b 1k
Vc2_1 c2_1_s 0 0
Rc2_1 c2_1_s c2_1 1k
Vc2_1_b c2_1_b_s 0 {vdd}
Rc2_1_b c2_1_b_s c2_1_b 1k
Vc2_2 c2_2_s 0 0
Rc2_2 c2_2_s c2_2 1k
Vc2_2_b c2_2_b_s 0 {vdd}
Rc2_2_b c2_2_b_s c2_2_b 1k
Vc2_3 c2_3_s 0 0
Rc2_3 c2_3_s c2_3 1k
Vc2_3_b c2_3_b_s 0 {vdd}
Rc2_3_b c2_3_b_s c2_3_b 1k

* column line, source follower output resistance and line capacitance
Vcol col_s 0 {vdd-1.7}
Rcol col_s col 8k
Ccol col 0 2p

* Both loops are broken inside their cell at the gate of the OTA's inverting input, a purely capacitive
* point. preamp_probed keeps the network on inn and puts the input device's gates on inn_ota, and
* int_core_probed does the same with vg and vg_ota. C1 hangs on the preamp output as in the channel.

* preamp
Xpre col pre vref clamp clamp_b ib_pre vdd 0 inn inn_ota preamp_probed
Vprobe_pre inn inn_ota dc 0 ac 0
Iinj_pre 0 inn dc 0 ac 0
Cw_pre pre 0 30f $ channel wire, preamp to int_core

* integrator
Xint pre out vref phi_r phi_1 phi_1d phi_1d_b phi_2 phi_2d
+ c2_0 c2_0_b c2_1 c2_1_b c2_2 c2_2_b c2_3 c2_3_b ib_int vdd 0 vg vg_ota int_core_probed
Vprobe_int vg vg_ota dc 0 ac 0
Iinj_int 0 vg dc 0 ac 0
Cw_out out 0 30f $ channel wire, int_core to hold

* hold and the ADC inputs
Xhold out vh_rst vh_sig hold_rst hold_rst_b hold_sig hold_sig_b vdd 0 hold
Cadc_rst vh_rst 0 50f
Cadc_sig vh_sig 0 50f

* DC paths
* Each DC-only path is 1e9 ohm. With 1e15 the operating point did not converge by Newton and
* the transient fallback left pre 0.56 V off at tt. Off PMOS switches leak about 40 pA of GIDL
* into the summing node at ff_hot, which 1e9 turns into 40 mV. It is still 300 times the
* impedance of 0.5 pF at 1 MHz.
Rdc_pre inn pre 1e9 noisy=0
Rdc_int vg out 1e9 noisy=0
Rdc_hr vh_rst vref 1e9 noisy=0
Rdc_hs vh_sig vref 1e9 noisy=0

* Starting points for the operating point. Without them every run falls back to gmin stepping,
* which makes the run about ten times longer. The OTA sides of the probes (vg_ota, inn_ota) get none.
* With one on vg_ota the operating point of the extracted core failed in the preamp's transfer phase at tt.
.nodeset v(pre)=1.2 v(inn)=1.2 v(out)=1.2 v(vg)=1.2 v(ib_pre)=0.78 v(ib_int)=0.78
* Starting points of the OTAs' inner nets. The schematics and the extractions name them differently
* (xota.tail, xota_tail), so preamp_probed sets each net NET itself from pre_NET, and int_core_probed
* from int_NET.
.param pre_tail=0.4 pre_x1=0.76 pre_x2=0.76 pre_x16=0.76 pre_vcn=1.69
.param pre_vcp={vdd-1.1} pre_m1={vdd-0.88} pre_y1={vdd-0.28} pre_y2={vdd-0.28}
.param pre_y12={vdd-0.28} pre_y14={vdd-0.28}
.param int_tail=0.41 int_x1=0.7 int_x2=0.7 int_x16=0.7 int_vcn=1.57
.param int_vcp={vdd-1.08} int_m1={vdd-0.72} int_y1={vdd-0.29} int_y2={vdd-0.29}
.param int_y12={vdd-0.28} int_y14={vdd-0.28}

.control
set units=degrees
set all = ( clamp phi_r phi_1 phi_1d phi_2 phi_2d hold_sig hold_rst c2_0 c2_1 c2_2 c2_3 )
* the phases and codes whose switches are transmission gates, with a complement each
set complemented = ( clamp phi_1d hold_sig hold_rst c2_0 c2_1 c2_2 c2_3 )
op
let level = v(vdd_s)
set high = "$&level"
set sweep = "dec 20 1k 10G"

* preamp: clamp with C1 off and on, sampling onto C1, and transfer
* The integrator's phases only decide whether C1 hangs on pre. With C1 off the preamp, phi_2 keeps
* C1's plates on vg and vref, because in the idle state, where all four C1 switches are open, they float.
foreach phase clamp clamp_c1 sampling transfer
  foreach s $all
    alter v$s dc = 0
  end
  strcmp match $phase clamp
  if $match = 0
    set on = ( clamp phi_r phi_2 phi_2d )
  end
  strcmp match $phase clamp_c1
  if $match = 0
    set on = ( clamp phi_r phi_1 phi_1d )
  end
  strcmp match $phase sampling
  if $match = 0
    set on = ( phi_1 phi_1d )
  end
  strcmp match $phase transfer
  if $match = 0
    set on = ( phi_2 phi_2d )
  end
  foreach s $on
    alter v$s dc = $high
  end
  foreach s $complemented
    let level_now = @v{$s}[dc]
    if level_now > 0
      alter v{$s}_b dc = 0
    else
      alter v{$s}_b dc = $high
    end
  end

  op
  let pre_dc = v(pre)
  let out_dc = v(out)
  echo "out_preamp_dc_v = $&pre_dc"
  echo "out_integrator_dc_v = $&out_dc"
  if abs(pre_dc - 1.2) > 0.1 | abs(out_dc - 1.2) > 0.1
    echo "stability: an output is off its bias point in preamp phase $phase"
    quit 1
  end

  alter vprobe_pre acmag = 1
  alter iinj_pre acmag = 0
  ac $sweep
  set first = $curplot
  alter vprobe_pre acmag = 0
  alter iinj_pre acmag = 1
  ac $sweep
  alter iinj_pre acmag = 0

  * Tian: voltage and current loop gains, then their combination
  * The probe's positive side is inn, where the loop returns, and the OTA's gate side is driven.
  let tv = -{$first}.v(inn)/{$first}.v(inn_ota)
  let forward = i(vprobe_pre)
  let ti = (1 - forward)/forward
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = cph(loop)

  * the lower margin of the first and the last unity crossing
  let ugf_first = -1
  let ugf_last = -1
  meas ac ugf_first when loop_db=0 cross=1 > /dev/null
  meas ac ugf_last when loop_db=0 cross=last > /dev/null
  if ugf_first < 0 | ugf_last < 0
    echo "stability: no unity-gain crossing for the preamp in $phase"
    quit 1
  end
  set at_first = "$&ugf_first"
  set at_last = "$&ugf_last"
  let phase_first = -1000
  let phase_last = -1000
  meas ac phase_first find loop_phase at=$at_first > /dev/null
  meas ac phase_last find loop_phase at=$at_last > /dev/null
  if phase_first < -999 | phase_last < -999
    echo "stability: no phase at the crossing for the preamp in $phase"
    quit 1
  end
  let pm = 180 + min(phase_first, phase_last)
  let ugf_mhz = ugf_first/1e6
  let low_gain = loop_db[0]
  echo "preamp $phase: loop gain $&low_gain dB at 1 kHz, unity at $&ugf_mhz MHz, margin $&pm deg"
  echo "pm_preamp_deg = $&pm"
  echo "ugf_preamp_mhz = $&ugf_mhz"
  destroy $first
  destroy $curplot
end

* integrator: reset, transfer and hold, each with and without its extra load, at every code
foreach phase reset reset_c1 transfer transfer_hold hold hold_strobe
  foreach b3 0 1
  foreach b2 0 1
  foreach b1 0 1
  foreach b0 0 1
    let code = 8*$b3 + 4*$b2 + 2*$b1 + $b0
    set code = "$&code"
    foreach s $all
      alter v$s dc = 0
    end
    strcmp match $phase reset
    if $match = 0
      set on = ( phi_r phi_1 phi_1d )
    end
    strcmp match $phase reset_c1
    if $match = 0
      set on = ( phi_r phi_2 phi_2d )
    end
    strcmp match $phase transfer
    if $match = 0
      set on = ( phi_2 phi_2d )
    end
    strcmp match $phase transfer_hold
    if $match = 0
      set on = ( phi_2 phi_2d hold_sig )
    end
    strcmp match $phase hold
    if $match = 0
      set on = ( phi_1 phi_1d )
    end
    strcmp match $phase hold_strobe
    if $match = 0
      set on = ( phi_1 phi_1d hold_sig )
    end
    foreach s $on
      alter v$s dc = $high
    end
    foreach s $complemented
      let level_now = @v{$s}[dc]
      if level_now > 0
        alter v{$s}_b dc = 0
      else
        alter v{$s}_b dc = $high
      end
    end
    set bits = ( $b0 $b1 $b2 $b3 )
    set k = 0
    foreach b $bits
      if $b = 1
        alter vc2_$k dc = $high
        alter vc2_{$k}_b dc = 0
      end
      let k = $k + 1
      set k = "$&k"
    end

    op
    let pre_dc = v(pre)
    let out_dc = v(out)
    echo "out_preamp_dc_v = $&pre_dc"
    echo "out_integrator_dc_v = $&out_dc"
    if abs(pre_dc - 1.2) > 0.1 | abs(out_dc - 1.2) > 0.1
      echo "stability: an output is off its bias point in integrator phase $phase, code $code"
      quit 1
    end

    alter vprobe_int acmag = 1
    alter iinj_int acmag = 0
    ac $sweep
    set first = $curplot
    alter vprobe_int acmag = 0
    alter iinj_int acmag = 1
    ac $sweep
    alter iinj_int acmag = 0

    * The probe's positive side is vg, where the loop returns, and the OTA's gate side is driven.
    let tv = -{$first}.v(vg)/{$first}.v(vg_ota)
    let forward = i(vprobe_int)
    let ti = (1 - forward)/forward
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop)
    let loop_phase = cph(loop)

    let ugf_first = -1
    let ugf_last = -1
    meas ac ugf_first when loop_db=0 cross=1 > /dev/null
    meas ac ugf_last when loop_db=0 cross=last > /dev/null
    if ugf_first < 0 | ugf_last < 0
      echo "stability: no unity-gain crossing for the integrator in $phase, code $code"
      quit 1
    end
    set at_first = "$&ugf_first"
    set at_last = "$&ugf_last"
    let phase_first = -1000
    let phase_last = -1000
    meas ac phase_first find loop_phase at=$at_first > /dev/null
    meas ac phase_last find loop_phase at=$at_last > /dev/null
    if phase_first < -999 | phase_last < -999
      echo "stability: no phase at the crossing for the integrator in $phase, code $code"
      quit 1
    end
    let pm = 180 + min(phase_first, phase_last)
    let ugf_mhz = ugf_first/1e6
    let low_gain = loop_db[0]
    echo "integrator $phase code $code: loop gain $&low_gain dB at 1 kHz, unity at $&ugf_mhz MHz, margin $&pm deg"
    echo "pm_integrator_deg = $&pm"
    echo "ugf_integrator_mhz = $&ugf_mhz"
    destroy $first
    destroy $curplot
  end
  end
  end
  end
end
rusage time
.endc
.end
